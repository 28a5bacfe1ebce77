v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=ML}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 2 0 {name=l1 lab=q}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 120 130 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 2 0 {name=l4 lab=VSS}
T {pull-down: 1.0 um keeps the read curve steep at sf, so mismatch cannot fold the butterfly} 180 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 70 2 0 {name=l5 lab=VDD}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 480 130 2 0 {name=l7 lab=q}
C {lab_pin.sym} 480 100 2 0 {name=l8 lab=VDD}
T {minimum pull-up: write at fs_hot} 540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 2 0 {name=l9 lab=qb}
C {lab_pin.sym} 800 100 0 0 {name=l10 lab=q}
C {lab_pin.sym} 840 130 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 840 100 2 0 {name=l12 lab=VSS}
T {pull-down: 1.0 um keeps the read curve steep at sf, so mismatch cannot fold the butterfly} 900 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 70 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1160 100 0 0 {name=l14 lab=q}
C {lab_pin.sym} 1200 130 2 0 {name=l15 lab=qb}
C {lab_pin.sym} 1200 100 2 0 {name=l16 lab=VDD}
T {minimum pull-up: write at fs_hot} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 2 0 {name=l17 lab=BL}
C {lab_pin.sym} 80 320 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 120 350 2 0 {name=l19 lab=q}
C {lab_pin.sym} 120 320 2 0 {name=l20 lab=VSS}
T {access: weaker than pull-down, stronger than pull-up} 180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 290 2 0 {name=l21 lab=BLB}
C {lab_pin.sym} 440 320 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 480 350 2 0 {name=l23 lab=qb}
C {lab_pin.sym} 480 320 2 0 {name=l24 lab=VSS}
T {access: weaker than pull-down, stronger than pull-up} 540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 290 2 0 {name=l25 lab=ML}
C {lab_pin.sym} 800 320 0 0 {name=l26 lab=q}
C {lab_pin.sym} 840 350 2 0 {name=l27 lab=n1}
C {lab_pin.sym} 840 320 2 0 {name=l28 lab=VSS}
T {match stack: one-bit miss 20 fF in 0.35 ns} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 320 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 290 2 0 {name=l29 lab=n1}
C {lab_pin.sym} 1160 320 0 0 {name=l30 lab=BLB}
C {lab_pin.sym} 1200 350 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1200 320 2 0 {name=l32 lab=VSS}
T {match stack: one-bit miss 20 fF in 0.35 ns} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 540 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 510 2 0 {name=l33 lab=ML}
C {lab_pin.sym} 80 540 0 0 {name=l34 lab=qb}
C {lab_pin.sym} 120 570 2 0 {name=l35 lab=n2}
C {lab_pin.sym} 120 540 2 0 {name=l36 lab=VSS}
T {match stack: one-bit miss 20 fF in 0.35 ns} 180 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 540 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 510 2 0 {name=l37 lab=n2}
C {lab_pin.sym} 440 540 0 0 {name=l38 lab=BL}
C {lab_pin.sym} 480 570 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 480 540 2 0 {name=l40 lab=VSS}
T {match stack: one-bit miss 20 fF in 0.35 ns} 540 520 0 0 0.2 0.2 {}
