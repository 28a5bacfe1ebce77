v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=BL}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=SAE}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=STROBE}
C {opin.sym} -200 -280 0 0 {name=p5 lab=Q}
C {opin.sym} -200 -250 0 0 {name=p6 lab=WBACK}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 2 0 {name=l1001 lab=mirror_one}
C {lab_pin.sym} 80 100 0 0 {name=l1002 lab=BL}
C {lab_pin.sym} 120 130 2 0 {name=l1003 lab=tail_one}
C {lab_pin.sym} 120 100 2 0 {name=l1004 lab=VSS}
T {input: 0.3 um2 of gate for a low offset} 180 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 70 2 0 {name=l1005 lab=out}
C {lab_pin.sym} 440 100 0 0 {name=l1006 lab=BLB}
C {lab_pin.sym} 480 130 2 0 {name=l1007 lab=tail_one}
C {lab_pin.sym} 480 100 2 0 {name=l1008 lab=VSS}
T {input, matched to M1} 540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 2 0 {name=l1009 lab=VDD}
C {lab_pin.sym} 800 100 0 0 {name=l1010 lab=mirror_one}
C {lab_pin.sym} 840 130 2 0 {name=l1011 lab=mirror_one}
C {lab_pin.sym} 840 100 2 0 {name=l1012 lab=VDD}
T {mirror diode: L 0.15 keeps its |Vgs| well inside 1.62 V at sf_cold} 900 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 100 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 70 2 0 {name=l1013 lab=VDD}
C {lab_pin.sym} 1160 100 0 0 {name=l1014 lab=mirror_one}
C {lab_pin.sym} 1200 130 2 0 {name=l1015 lab=out}
C {lab_pin.sym} 1200 100 2 0 {name=l1016 lab=VDD}
T {mirror output, matched to M3} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 100 0 0 {name=M5 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 70 2 0 {name=l1017 lab=tail_one}
C {lab_pin.sym} 1520 100 0 0 {name=l1018 lab=VDD}
C {lab_pin.sym} 1560 130 2 0 {name=l1019 lab=tail_enable}
C {lab_pin.sym} 1560 100 2 0 {name=l1020 lab=VSS}
T {tail: L 2 gives the preamplifier its current at ss and 85 C; the gate is tied high to keep SAE light} 1620 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 2 0 {name=l1001 lab=foot}
C {lab_pin.sym} 80 320 0 0 {name=l1002 lab=STROBE}
C {lab_pin.sym} 120 350 2 0 {name=l1003 lab=VSS}
C {lab_pin.sym} 120 320 2 0 {name=l1004 lab=VSS}
T {latch foot: twice a pull-down, so the foot does not slow regeneration} 180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 290 2 0 {name=l1005 lab=out}
C {lab_pin.sym} 440 320 0 0 {name=l1006 lab=outb}
C {lab_pin.sym} 480 350 2 0 {name=l1007 lab=foot}
C {lab_pin.sym} 480 320 2 0 {name=l1008 lab=VSS}
T {latch pull-down on the preamp output itself, so no kickback} 540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 290 2 0 {name=l1009 lab=outb}
C {lab_pin.sym} 800 320 0 0 {name=l1010 lab=out}
C {lab_pin.sym} 840 350 2 0 {name=l1011 lab=foot}
C {lab_pin.sym} 840 320 2 0 {name=l1012 lab=VSS}
T {latch pull-down, matched to M7} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 320 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 290 2 0 {name=l1013 lab=head}
C {lab_pin.sym} 1160 320 0 0 {name=l1014 lab=outb}
C {lab_pin.sym} 1200 350 2 0 {name=l1015 lab=out}
C {lab_pin.sym} 1200 320 2 0 {name=l1016 lab=VDD}
T {latch pull-up} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 320 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 290 2 0 {name=l1017 lab=head}
C {lab_pin.sym} 1520 320 0 0 {name=l1018 lab=out}
C {lab_pin.sym} 1560 350 2 0 {name=l1019 lab=outb}
C {lab_pin.sym} 1560 320 2 0 {name=l1020 lab=VDD}
T {latch pull-up, matched to M9} 1620 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 510 2 0 {name=l1021 lab=VDD}
C {lab_pin.sym} 80 540 0 0 {name=l1022 lab=strobe_b}
C {lab_pin.sym} 120 570 2 0 {name=l1023 lab=head}
C {lab_pin.sym} 120 540 2 0 {name=l1024 lab=VDD}
T {latch head, as the foot} 180 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 540 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 510 2 0 {name=l1025 lab=VDD}
C {lab_pin.sym} 440 540 0 0 {name=l1026 lab=STROBE}
C {lab_pin.sym} 480 570 2 0 {name=l1027 lab=strobe_b}
C {lab_pin.sym} 480 540 2 0 {name=l1028 lab=VDD}
T {strobe inverter: drives the head only} 540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 540 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 510 2 0 {name=l1029 lab=strobe_b}
C {lab_pin.sym} 800 540 0 0 {name=l1030 lab=STROBE}
C {lab_pin.sym} 840 570 2 0 {name=l1031 lab=VSS}
C {lab_pin.sym} 840 540 2 0 {name=l1032 lab=VSS}
T {strobe inverter: minimum} 900 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 540 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 510 2 0 {name=l1033 lab=VDD}
C {lab_pin.sym} 1160 540 0 0 {name=l1034 lab=out}
C {lab_pin.sym} 1200 570 2 0 {name=l1035 lab=set_b}
C {lab_pin.sym} 1200 540 2 0 {name=l1036 lab=VDD}
T {set gate: minimum, a light load on the latch output} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 540 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 510 2 0 {name=l1037 lab=VDD}
C {lab_pin.sym} 1520 540 0 0 {name=l1038 lab=STROBE}
C {lab_pin.sym} 1560 570 2 0 {name=l1039 lab=set_b}
C {lab_pin.sym} 1560 540 2 0 {name=l1040 lab=VDD}
T {set gate: releases set_b as soon as STROBE falls} 1620 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 2 0 {name=l1041 lab=set_b}
C {lab_pin.sym} 80 760 0 0 {name=l1042 lab=out}
C {lab_pin.sym} 120 790 2 0 {name=l1043 lab=set_mid}
C {lab_pin.sym} 120 760 2 0 {name=l1044 lab=VSS}
T {set gate stack: twice minimum for two in series} 180 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 760 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 730 2 0 {name=l65 lab=VDD}
C {lab_pin.sym} 440 760 0 0 {name=l66 lab=set_b}
C {lab_pin.sym} 480 790 2 0 {name=l67 lab=held}
C {lab_pin.sym} 480 760 2 0 {name=l68 lab=VDD}
T {hold latch: 0.84 so a set pulse flips it within the strobe} 540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 760 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 730 2 0 {name=l69 lab=VDD}
C {lab_pin.sym} 800 760 0 0 {name=l70 lab=held_b}
C {lab_pin.sym} 840 790 2 0 {name=l71 lab=held}
C {lab_pin.sym} 840 760 2 0 {name=l72 lab=VDD}
T {hold latch feedback, as M17} 900 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 760 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 730 2 0 {name=l73 lab=held}
C {lab_pin.sym} 1160 760 0 0 {name=l74 lab=set_b}
C {lab_pin.sym} 1200 790 2 0 {name=l75 lab=set_stack}
C {lab_pin.sym} 1200 760 2 0 {name=l76 lab=VSS}
T {hold latch pull-down: two in series to match one pull-up} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 760 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 730 2 0 {name=l77 lab=set_stack}
C {lab_pin.sym} 1520 760 0 0 {name=l78 lab=held_b}
C {lab_pin.sym} 1560 790 2 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1560 760 2 0 {name=l80 lab=VSS}
T {as M19} 1620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 950 2 0 {name=l81 lab=VDD}
C {lab_pin.sym} 80 980 0 0 {name=l82 lab=reset_b}
C {lab_pin.sym} 120 1010 2 0 {name=l83 lab=held_b}
C {lab_pin.sym} 120 980 2 0 {name=l84 lab=VDD}
T {hold latch reset side, as M17} 180 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 980 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 950 2 0 {name=l85 lab=VDD}
C {lab_pin.sym} 440 980 0 0 {name=l86 lab=held}
C {lab_pin.sym} 480 1010 2 0 {name=l87 lab=held_b}
C {lab_pin.sym} 480 980 2 0 {name=l88 lab=VDD}
T {hold latch feedback, as M17} 540 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 980 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 950 2 0 {name=l89 lab=held_b}
C {lab_pin.sym} 800 980 0 0 {name=l90 lab=reset_b}
C {lab_pin.sym} 840 1010 2 0 {name=l91 lab=reset_stack}
C {lab_pin.sym} 840 980 2 0 {name=l92 lab=VSS}
T {as M19} 900 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 980 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 950 2 0 {name=l93 lab=reset_stack}
C {lab_pin.sym} 1160 980 0 0 {name=l94 lab=held}
C {lab_pin.sym} 1200 1010 2 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1200 980 2 0 {name=l96 lab=VSS}
T {as M19} 1260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 980 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 950 2 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1520 980 0 0 {name=l98 lab=held_b}
C {lab_pin.sym} 1560 1010 2 0 {name=l99 lab=Q}
C {lab_pin.sym} 1560 980 2 0 {name=l100 lab=VDD}
T {Q driver: 10 fF pin load} 1620 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 2 0 {name=l101 lab=Q}
C {lab_pin.sym} 80 1200 0 0 {name=l102 lab=held_b}
C {lab_pin.sym} 120 1230 2 0 {name=l103 lab=VSS}
C {lab_pin.sym} 120 1200 2 0 {name=l104 lab=VSS}
T {Q driver: 10 fF pin load} 180 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1200 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1170 2 0 {name=l105 lab=VDD}
C {lab_pin.sym} 440 1200 0 0 {name=l106 lab=held_b}
C {lab_pin.sym} 480 1230 2 0 {name=l107 lab=WBACK}
C {lab_pin.sym} 480 1200 2 0 {name=l108 lab=VDD}
T {write-back driver: 3 fF data select} 540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1200 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1170 2 0 {name=l109 lab=WBACK}
C {lab_pin.sym} 800 1200 0 0 {name=l110 lab=held_b}
C {lab_pin.sym} 840 1230 2 0 {name=l111 lab=VSS}
C {lab_pin.sym} 840 1200 2 0 {name=l112 lab=VSS}
T {write-back driver: 3 fF data select} 900 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1420 0 0 {name=M29 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1390 2 0 {name=l1021 lab=mirror_zero}
C {lab_pin.sym} 80 1420 0 0 {name=l1022 lab=BLB}
C {lab_pin.sym} 120 1450 2 0 {name=l1023 lab=tail_zero}
C {lab_pin.sym} 120 1420 2 0 {name=l1024 lab=VSS}
T {input of the mirror image, as M1} 180 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1420 0 0 {name=M30 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1390 2 0 {name=l1025 lab=outb}
C {lab_pin.sym} 440 1420 0 0 {name=l1026 lab=BL}
C {lab_pin.sym} 480 1450 2 0 {name=l1027 lab=tail_zero}
C {lab_pin.sym} 480 1420 2 0 {name=l1028 lab=VSS}
T {input, matched to M29} 540 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1420 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1390 2 0 {name=l1029 lab=VDD}
C {lab_pin.sym} 800 1420 0 0 {name=l1030 lab=mirror_zero}
C {lab_pin.sym} 840 1450 2 0 {name=l1031 lab=mirror_zero}
C {lab_pin.sym} 840 1420 2 0 {name=l1032 lab=VDD}
T {mirror diode, as M3} 900 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1420 0 0 {name=M32 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1390 2 0 {name=l1033 lab=VDD}
C {lab_pin.sym} 1160 1420 0 0 {name=l1034 lab=mirror_zero}
C {lab_pin.sym} 1200 1450 2 0 {name=l1035 lab=outb}
C {lab_pin.sym} 1200 1420 2 0 {name=l1036 lab=VDD}
T {mirror output, as M4} 1260 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1420 0 0 {name=M33 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1390 2 0 {name=l1037 lab=tail_zero}
C {lab_pin.sym} 1520 1420 0 0 {name=l1038 lab=VDD}
C {lab_pin.sym} 1560 1450 2 0 {name=l1039 lab=tail_enable}
C {lab_pin.sym} 1560 1420 2 0 {name=l1040 lab=VSS}
T {tail, as M5} 1620 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1640 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1610 2 0 {name=l1041 lab=VDD}
C {lab_pin.sym} 80 1640 0 0 {name=l1042 lab=SAE}
C {lab_pin.sym} 120 1670 2 0 {name=l1043 lab=out}
C {lab_pin.sym} 120 1640 2 0 {name=l1044 lab=VDD}
T {holds out high while idle: minimum} 180 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1640 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1610 2 0 {name=l1045 lab=VDD}
C {lab_pin.sym} 440 1640 0 0 {name=l1046 lab=SAE}
C {lab_pin.sym} 480 1670 2 0 {name=l1047 lab=outb}
C {lab_pin.sym} 480 1640 2 0 {name=l1048 lab=VDD}
T {holds outb high while idle: minimum} 540 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1640 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1610 2 0 {name=l1045 lab=set_mid}
C {lab_pin.sym} 800 1640 0 0 {name=l1046 lab=STROBE}
C {lab_pin.sym} 840 1670 2 0 {name=l1047 lab=VSS}
C {lab_pin.sym} 840 1640 2 0 {name=l1048 lab=VSS}
T {set gate stack, as M16} 900 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1640 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1610 2 0 {name=l1049 lab=VDD}
C {lab_pin.sym} 1160 1640 0 0 {name=l1050 lab=outb}
C {lab_pin.sym} 1200 1670 2 0 {name=l1051 lab=reset_b}
C {lab_pin.sym} 1200 1640 2 0 {name=l1052 lab=VDD}
T {reset gate, as M14} 1260 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1640 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1610 2 0 {name=l1053 lab=VDD}
C {lab_pin.sym} 1520 1640 0 0 {name=l1054 lab=STROBE}
C {lab_pin.sym} 1560 1670 2 0 {name=l1055 lab=reset_b}
C {lab_pin.sym} 1560 1640 2 0 {name=l1056 lab=VDD}
T {reset gate, as M15} 1620 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1860 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1830 2 0 {name=l1057 lab=reset_b}
C {lab_pin.sym} 80 1860 0 0 {name=l1058 lab=outb}
C {lab_pin.sym} 120 1890 2 0 {name=l1059 lab=reset_mid}
C {lab_pin.sym} 120 1860 2 0 {name=l1060 lab=VSS}
T {reset gate stack, as M16} 180 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1860 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1830 2 0 {name=l1061 lab=reset_mid}
C {lab_pin.sym} 440 1860 0 0 {name=l1062 lab=STROBE}
C {lab_pin.sym} 480 1890 2 0 {name=l1063 lab=VSS}
C {lab_pin.sym} 480 1860 2 0 {name=l1064 lab=VSS}
T {reset gate stack, as M16} 540 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1860 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1830 2 0 {name=l1001 lab=tail_enable}
C {lab_pin.sym} 800 1860 0 0 {name=l1002 lab=strobe_b}
C {lab_pin.sym} 840 1890 2 0 {name=l1003 lab=tail_switch}
C {lab_pin.sym} 840 1860 2 0 {name=l1004 lab=VSS}
T {turns both preamps off at the strobe, so the latch regenerates alone} 900 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1860 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1830 2 0 {name=l1005 lab=tail_switch}
C {lab_pin.sym} 1160 1860 0 0 {name=l1006 lab=SAE}
C {lab_pin.sym} 1200 1890 2 0 {name=l1007 lab=VSS}
C {lab_pin.sym} 1200 1860 2 0 {name=l1008 lab=VSS}
T {preamp enable, in series with M41} 1260 1840 0 0 0.2 0.2 {}
