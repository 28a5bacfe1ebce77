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
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 2 0 {name=l1 lab=outb}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=BL}
C {lab_pin.sym} 120 130 2 0 {name=l3 lab=common}
C {lab_pin.sym} 120 100 2 0 {name=l4 lab=VSS}
T {input: offset} 180 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 70 2 0 {name=l5 lab=out}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=BLB}
C {lab_pin.sym} 480 130 2 0 {name=l7 lab=common}
C {lab_pin.sym} 480 100 2 0 {name=l8 lab=VSS}
T {input: offset} 540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=M3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 800 100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 840 130 2 0 {name=l11 lab=outb}
C {lab_pin.sym} 840 100 2 0 {name=l12 lab=VDD}
T {load} 900 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 100 0 0 {name=M4 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 70 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1160 100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1200 130 2 0 {name=l15 lab=out}
C {lab_pin.sym} 1200 100 2 0 {name=l16 lab=VDD}
T {load} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 100 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 70 2 0 {name=l17 lab=common}
C {lab_pin.sym} 1520 100 0 0 {name=l18 lab=SAE}
C {lab_pin.sym} 1560 130 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1560 100 2 0 {name=l20 lab=VSS}
T {tail} 1620 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 2 0 {name=l21 lab=tail}
C {lab_pin.sym} 80 320 0 0 {name=l22 lab=STROBE}
C {lab_pin.sym} 120 350 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 120 320 2 0 {name=l24 lab=VSS}
T {latch tail: decision within 0.1 ns} 180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 290 2 0 {name=l25 lab=left}
C {lab_pin.sym} 440 320 0 0 {name=l26 lab=out}
C {lab_pin.sym} 480 350 2 0 {name=l27 lab=tail}
C {lab_pin.sym} 480 320 2 0 {name=l28 lab=VSS}
T {latch input: offset} 540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 290 2 0 {name=l29 lab=right}
C {lab_pin.sym} 800 320 0 0 {name=l30 lab=outb}
C {lab_pin.sym} 840 350 2 0 {name=l31 lab=tail}
C {lab_pin.sym} 840 320 2 0 {name=l32 lab=VSS}
T {latch input: offset} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 320 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 290 2 0 {name=l33 lab=set_b}
C {lab_pin.sym} 1160 320 0 0 {name=l34 lab=reset_b}
C {lab_pin.sym} 1200 350 2 0 {name=l35 lab=left}
C {lab_pin.sym} 1200 320 2 0 {name=l36 lab=VSS}
T {regeneration} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 320 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 290 2 0 {name=l37 lab=reset_b}
C {lab_pin.sym} 1520 320 0 0 {name=l38 lab=set_b}
C {lab_pin.sym} 1560 350 2 0 {name=l39 lab=right}
C {lab_pin.sym} 1560 320 2 0 {name=l40 lab=VSS}
T {regeneration} 1620 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 510 2 0 {name=l41 lab=VDD}
C {lab_pin.sym} 80 540 0 0 {name=l42 lab=reset_b}
C {lab_pin.sym} 120 570 2 0 {name=l43 lab=set_b}
C {lab_pin.sym} 120 540 2 0 {name=l44 lab=VDD}
T {regeneration} 180 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 540 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 510 2 0 {name=l45 lab=VDD}
C {lab_pin.sym} 440 540 0 0 {name=l46 lab=set_b}
C {lab_pin.sym} 480 570 2 0 {name=l47 lab=reset_b}
C {lab_pin.sym} 480 540 2 0 {name=l48 lab=VDD}
T {regeneration} 540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 540 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 510 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 800 540 0 0 {name=l50 lab=STROBE}
C {lab_pin.sym} 840 570 2 0 {name=l51 lab=set_b}
C {lab_pin.sym} 840 540 2 0 {name=l52 lab=VDD}
T {minimum: reset while STROBE is low} 900 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 540 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 510 2 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1160 540 0 0 {name=l54 lab=STROBE}
C {lab_pin.sym} 1200 570 2 0 {name=l55 lab=reset_b}
C {lab_pin.sym} 1200 540 2 0 {name=l56 lab=VDD}
T {minimum: reset while STROBE is low} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 540 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 510 2 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1520 540 0 0 {name=l58 lab=STROBE}
C {lab_pin.sym} 1560 570 2 0 {name=l59 lab=left}
C {lab_pin.sym} 1560 540 2 0 {name=l60 lab=VDD}
T {minimum: reset while STROBE is low} 1620 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 2 0 {name=l61 lab=VDD}
C {lab_pin.sym} 80 760 0 0 {name=l62 lab=STROBE}
C {lab_pin.sym} 120 790 2 0 {name=l63 lab=right}
C {lab_pin.sym} 120 760 2 0 {name=l64 lab=VDD}
T {minimum: reset while STROBE is low} 180 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 760 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 730 2 0 {name=l65 lab=VDD}
C {lab_pin.sym} 440 760 0 0 {name=l66 lab=set_b}
C {lab_pin.sym} 480 790 2 0 {name=l67 lab=held}
C {lab_pin.sym} 480 760 2 0 {name=l68 lab=VDD}
T {NAND pull-up} 540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 760 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 730 2 0 {name=l69 lab=VDD}
C {lab_pin.sym} 800 760 0 0 {name=l70 lab=held_b}
C {lab_pin.sym} 840 790 2 0 {name=l71 lab=held}
C {lab_pin.sym} 840 760 2 0 {name=l72 lab=VDD}
T {NAND pull-up} 900 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 760 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 730 2 0 {name=l73 lab=held}
C {lab_pin.sym} 1160 760 0 0 {name=l74 lab=set_b}
C {lab_pin.sym} 1200 790 2 0 {name=l75 lab=set_stack}
C {lab_pin.sym} 1200 760 2 0 {name=l76 lab=VSS}
T {NAND stack} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 760 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 730 2 0 {name=l77 lab=set_stack}
C {lab_pin.sym} 1520 760 0 0 {name=l78 lab=held_b}
C {lab_pin.sym} 1560 790 2 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1560 760 2 0 {name=l80 lab=VSS}
T {NAND stack} 1620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 950 2 0 {name=l81 lab=VDD}
C {lab_pin.sym} 80 980 0 0 {name=l82 lab=reset_b}
C {lab_pin.sym} 120 1010 2 0 {name=l83 lab=held_b}
C {lab_pin.sym} 120 980 2 0 {name=l84 lab=VDD}
T {NAND pull-up} 180 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 980 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 950 2 0 {name=l85 lab=VDD}
C {lab_pin.sym} 440 980 0 0 {name=l86 lab=held}
C {lab_pin.sym} 480 1010 2 0 {name=l87 lab=held_b}
C {lab_pin.sym} 480 980 2 0 {name=l88 lab=VDD}
T {NAND pull-up} 540 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 980 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 950 2 0 {name=l89 lab=held_b}
C {lab_pin.sym} 800 980 0 0 {name=l90 lab=reset_b}
C {lab_pin.sym} 840 1010 2 0 {name=l91 lab=reset_stack}
C {lab_pin.sym} 840 980 2 0 {name=l92 lab=VSS}
T {NAND stack} 900 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 980 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 950 2 0 {name=l93 lab=reset_stack}
C {lab_pin.sym} 1160 980 0 0 {name=l94 lab=held}
C {lab_pin.sym} 1200 1010 2 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1200 980 2 0 {name=l96 lab=VSS}
T {NAND stack} 1260 960 0 0 0.2 0.2 {}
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
