v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum pull-up: write at fs_hot} -230 -190 0 1 0.2 0.2 {}
T {pull-down: 1.0 um keeps the read curve steep at sf, so mismatch cannot fold the butterfly} -260 -60 0 1 0.2 0.2 {}
T {access: weaker than pull-down, stronger than pull-up} -740 -150 0 0 0.2 0.2 {}
T {minimum pull-up: write at fs_hot} 230 -190 0 0 0.2 0.2 {}
T {pull-down: 1.0 um keeps the read curve steep at sf, so mismatch cannot fold the butterfly} 260 -60 0 0 0.2 0.2 {}
T {access: weaker than pull-down, stronger than pull-up} 740 -130 0 1 0.2 0.2 {}
T {match stack: one-bit miss 20 fF in 0.35 ns} -180 90 0 1 0.2 0.2 {}
T {match stack: one-bit miss 20 fF in 0.35 ns} -180 190 0 1 0.2 0.2 {}
T {match stack: one-bit miss 20 fF in 0.35 ns} 180 90 0 0 0.2 0.2 {}
T {match stack: one-bit miss 20 fF in 0.35 ns} 180 190 0 0 0.2 0.2 {}
N -140 -220 -140 -190 {lab=VDD}
N 140 -220 140 -190 {lab=VDD}
N -210 -160 -140 -160 {lab=VDD}
N -210 -220 -210 -160 {lab=VDD}
N -210 -220 -140 -220 {lab=VDD}
N -140 -220 140 -220 {lab=VDD}
N 140 -220 210 -220 {lab=VDD}
N 210 -220 210 -160 {lab=VDD}
N 140 -160 210 -160 {lab=VDD}
N 210 -220 260 -220 {lab=VDD}
N -140 -130 -140 -110 {lab=q}
N -140 -110 -140 -70 {lab=q}
N 140 -130 140 -90 {lab=qb}
N 140 -90 140 -70 {lab=qb}
N -100 -160 -80 -160 {lab=qb}
N -80 -160 -80 -90 {lab=qb}
N -80 -90 -80 -40 {lab=qb}
N -80 -40 -80 40 {lab=qb}
N -160 40 -80 40 {lab=qb}
N -160 40 -160 110 {lab=qb}
N -100 -40 -80 -40 {lab=qb}
N 80 -160 100 -160 {lab=q}
N 80 -160 80 -110 {lab=q}
N 80 -110 80 -40 {lab=q}
N 80 -40 80 40 {lab=q}
N 80 40 160 40 {lab=q}
N 160 40 160 110 {lab=q}
N 80 -40 100 -40 {lab=q}
N -750 -110 -480 -110 {lab=q}
N -480 -110 -140 -110 {lab=q}
N -140 -110 80 -110 {lab=q}
N 140 -90 480 -90 {lab=qb}
N 480 -90 750 -90 {lab=qb}
N -80 -90 140 -90 {lab=qb}
N -900 -340 -860 -340 {lab=BL}
N -860 -340 -860 -110 {lab=BL}
N -860 -110 -860 210 {lab=BL}
N -860 210 -160 210 {lab=BL}
N -860 -110 -810 -110 {lab=BL}
N 860 -340 900 -340 {lab=BLB}
N 860 -340 860 -90 {lab=BLB}
N 860 -90 860 210 {lab=BLB}
N 160 210 860 210 {lab=BLB}
N 810 -90 860 -90 {lab=BLB}
N -920 -300 -780 -300 {lab=WL}
N -780 -300 780 -300 {lab=WL}
N 780 -300 780 -130 {lab=WL}
N -780 -300 -780 -150 {lab=WL}
N -140 -10 -140 20 {lab=VSS}
N 140 -10 140 20 {lab=VSS}
N -240 -40 -140 -40 {lab=VSS}
N -240 -40 -240 20 {lab=VSS}
N 140 -40 240 -40 {lab=VSS}
N 240 -40 240 20 {lab=VSS}
N -780 -110 -780 20 {lab=VSS}
N -780 20 -780 270 {lab=VSS}
N 780 -90 780 20 {lab=VSS}
N 780 20 780 270 {lab=VSS}
N -780 20 -240 20 {lab=VSS}
N -240 20 -140 20 {lab=VSS}
N 240 20 780 20 {lab=VSS}
N 140 20 240 20 {lab=VSS}
N -120 60 -120 80 {lab=ML}
N -120 60 0 60 {lab=ML}
N 0 60 120 60 {lab=ML}
N 120 60 120 80 {lab=ML}
N 0 40 0 60 {lab=ML}
N -120 140 -120 160 {lab=n2}
N -120 160 -120 180 {lab=n2}
N 120 140 120 160 {lab=n1}
N 120 160 120 180 {lab=n1}
N -120 110 0 110 {lab=VSS}
N 0 110 120 110 {lab=VSS}
N -120 210 0 210 {lab=VSS}
N 0 210 120 210 {lab=VSS}
N 0 110 0 210 {lab=VSS}
N 0 210 0 270 {lab=VSS}
N -120 240 -120 270 {lab=VSS}
N 120 240 120 270 {lab=VSS}
N -780 270 -120 270 {lab=VSS}
N -120 270 0 270 {lab=VSS}
N 0 270 120 270 {lab=VSS}
N 120 270 780 270 {lab=VSS}
N 780 270 820 270 {lab=VSS}
C {iopin.sym} -900 -340 0 1 {name=p1 lab=BL}
C {iopin.sym} 900 -340 0 0 {name=p2 lab=BLB}
C {ipin.sym} -920 -300 0 0 {name=p3 lab=WL}
C {iopin.sym} 0 40 0 0 {name=p4 lab=ML}
C {iopin.sym} 260 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} 820 270 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -120 -40 0 1 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -120 -160 0 1 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -40 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -160 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -780 -130 3 1 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -110 1 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 110 0 1 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 210 0 1 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 110 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 210 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -480 -110 0 0 {name=l1 lab=q}
C {lab_wire.sym} 480 -90 0 1 {name=l2 lab=qb}
C {lab_wire.sym} -120 160 0 0 {name=l3 lab=n2}
C {lab_wire.sym} 120 160 0 1 {name=l4 lab=n1}
