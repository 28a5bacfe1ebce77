v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -300 30 0 0 {name=p2 lab=A1}
C {ipin.sym} -300 60 0 0 {name=p3 lab=A2}
C {ipin.sym} -300 90 0 0 {name=p4 lab=A3}
C {ipin.sym} -300 120 0 0 {name=p5 lab=INLAT}
C {opin.sym} -300 150 0 0 {name=p6 lab=PA0}
C {opin.sym} -300 180 0 0 {name=p7 lab=PA1}
C {opin.sym} -300 210 0 0 {name=p8 lab=PA2}
C {opin.sym} -300 240 0 0 {name=p9 lab=PA3}
C {opin.sym} -300 270 0 0 {name=p10 lab=PB0}
C {opin.sym} -300 300 0 0 {name=p11 lab=PB1}
C {opin.sym} -300 330 0 0 {name=p12 lab=PB2}
C {opin.sym} -300 360 0 0 {name=p13 lab=PB3}
C {iopin.sym} -300 390 0 0 {name=p14 lab=VDD}
C {iopin.sym} -300 420 0 0 {name=p15 lab=VSS}
T {ADDRESS LATCHES} 40 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l1_g lab=INLAT}
C {lab_pin.sym} 120 70 0 1 {name=l1_t lab=inlat_b}
C {lab_pin.sym} 120 100 0 1 {name=l1_b lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l1_s lab=VSS}
T {four latch clocks} 40 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 100 0 0 {name=l2_g lab=INLAT}
C {lab_pin.sym} 580 70 0 1 {name=l2_t lab=VDD}
C {lab_pin.sym} 580 100 0 1 {name=l2_b lab=VDD}
C {lab_pin.sym} 580 130 0 1 {name=l2_s lab=inlat_b}
T {four latch clocks} 500 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 100 0 0 {name=l3_g lab=INLAT}
C {lab_pin.sym} 1040 70 0 1 {name=l3_t lab=a0_q}
C {lab_pin.sym} 1040 100 0 1 {name=l3_b lab=VSS}
C {lab_pin.sym} 1040 130 0 1 {name=l3_s lab=A0}
T {minimum: latch input from the pin} 960 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 100 0 0 {name=l4_g lab=inlat_b}
C {lab_pin.sym} 1500 70 0 1 {name=l4_t lab=A0}
C {lab_pin.sym} 1500 100 0 1 {name=l4_b lab=VDD}
C {lab_pin.sym} 1500 130 0 1 {name=l4_s lab=a0_q}
T {minimum: latch input from the pin} 1420 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 100 0 0 {name=l5_g lab=a0_q}
C {lab_pin.sym} 1960 70 0 1 {name=l5_t lab=a0_qb}
C {lab_pin.sym} 1960 100 0 1 {name=l5_b lab=VSS}
C {lab_pin.sym} 1960 130 0 1 {name=l5_s lab=VSS}
T {minimum: latch inverter} 1880 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l6_g lab=a0_q}
C {lab_pin.sym} 2420 70 0 1 {name=l6_t lab=VDD}
C {lab_pin.sym} 2420 100 0 1 {name=l6_b lab=VDD}
C {lab_pin.sym} 2420 130 0 1 {name=l6_s lab=a0_qb}
T {minimum: latch inverter} 2340 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 360 0 0 {name=l7_g lab=a0_qb}
C {lab_pin.sym} 120 330 0 1 {name=l7_t lab=VDD}
C {lab_pin.sym} 120 360 0 1 {name=l7_b lab=VDD}
C {lab_pin.sym} 120 390 0 1 {name=l7_s lab=a0_fp}
T {minimum: keeper, off while open} 40 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 360 0 0 {name=l8_g lab=INLAT}
C {lab_pin.sym} 580 330 0 1 {name=l8_t lab=a0_fp}
C {lab_pin.sym} 580 360 0 1 {name=l8_b lab=VDD}
C {lab_pin.sym} 580 390 0 1 {name=l8_s lab=a0_q}
T {minimum: keeper, off while open} 500 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 360 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 360 0 0 {name=l9_g lab=inlat_b}
C {lab_pin.sym} 1040 330 0 1 {name=l9_t lab=a0_q}
C {lab_pin.sym} 1040 360 0 1 {name=l9_b lab=VSS}
C {lab_pin.sym} 1040 390 0 1 {name=l9_s lab=a0_fn}
T {minimum: keeper, off while open} 960 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 360 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 360 0 0 {name=l10_g lab=a0_qb}
C {lab_pin.sym} 1500 330 0 1 {name=l10_t lab=a0_fn}
C {lab_pin.sym} 1500 360 0 1 {name=l10_b lab=VSS}
C {lab_pin.sym} 1500 390 0 1 {name=l10_s lab=VSS}
T {minimum: keeper, off while open} 1420 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 360 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 360 0 0 {name=l11_g lab=INLAT}
C {lab_pin.sym} 1960 330 0 1 {name=l11_t lab=a1_q}
C {lab_pin.sym} 1960 360 0 1 {name=l11_b lab=VSS}
C {lab_pin.sym} 1960 390 0 1 {name=l11_s lab=A1}
T {minimum: latch input from the pin} 1880 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 360 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 360 0 0 {name=l12_g lab=inlat_b}
C {lab_pin.sym} 2420 330 0 1 {name=l12_t lab=A1}
C {lab_pin.sym} 2420 360 0 1 {name=l12_b lab=VDD}
C {lab_pin.sym} 2420 390 0 1 {name=l12_s lab=a1_q}
T {minimum: latch input from the pin} 2340 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 620 0 0 {name=l13_g lab=a1_q}
C {lab_pin.sym} 120 590 0 1 {name=l13_t lab=a1_qb}
C {lab_pin.sym} 120 620 0 1 {name=l13_b lab=VSS}
C {lab_pin.sym} 120 650 0 1 {name=l13_s lab=VSS}
T {minimum: latch inverter} 40 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 620 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 620 0 0 {name=l14_g lab=a1_q}
C {lab_pin.sym} 580 590 0 1 {name=l14_t lab=VDD}
C {lab_pin.sym} 580 620 0 1 {name=l14_b lab=VDD}
C {lab_pin.sym} 580 650 0 1 {name=l14_s lab=a1_qb}
T {minimum: latch inverter} 500 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 620 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 620 0 0 {name=l15_g lab=a1_qb}
C {lab_pin.sym} 1040 590 0 1 {name=l15_t lab=VDD}
C {lab_pin.sym} 1040 620 0 1 {name=l15_b lab=VDD}
C {lab_pin.sym} 1040 650 0 1 {name=l15_s lab=a1_fp}
T {minimum: keeper, off while open} 960 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 620 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 620 0 0 {name=l16_g lab=INLAT}
C {lab_pin.sym} 1500 590 0 1 {name=l16_t lab=a1_fp}
C {lab_pin.sym} 1500 620 0 1 {name=l16_b lab=VDD}
C {lab_pin.sym} 1500 650 0 1 {name=l16_s lab=a1_q}
T {minimum: keeper, off while open} 1420 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 620 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 620 0 0 {name=l17_g lab=inlat_b}
C {lab_pin.sym} 1960 590 0 1 {name=l17_t lab=a1_q}
C {lab_pin.sym} 1960 620 0 1 {name=l17_b lab=VSS}
C {lab_pin.sym} 1960 650 0 1 {name=l17_s lab=a1_fn}
T {minimum: keeper, off while open} 1880 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 620 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 620 0 0 {name=l18_g lab=a1_qb}
C {lab_pin.sym} 2420 590 0 1 {name=l18_t lab=a1_fn}
C {lab_pin.sym} 2420 620 0 1 {name=l18_b lab=VSS}
C {lab_pin.sym} 2420 650 0 1 {name=l18_s lab=VSS}
T {minimum: keeper, off while open} 2340 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 880 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 880 0 0 {name=l19_g lab=INLAT}
C {lab_pin.sym} 120 850 0 1 {name=l19_t lab=a2_q}
C {lab_pin.sym} 120 880 0 1 {name=l19_b lab=VSS}
C {lab_pin.sym} 120 910 0 1 {name=l19_s lab=A2}
T {minimum: latch input from the pin} 40 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 880 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 880 0 0 {name=l20_g lab=inlat_b}
C {lab_pin.sym} 580 850 0 1 {name=l20_t lab=A2}
C {lab_pin.sym} 580 880 0 1 {name=l20_b lab=VDD}
C {lab_pin.sym} 580 910 0 1 {name=l20_s lab=a2_q}
T {minimum: latch input from the pin} 500 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 880 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 880 0 0 {name=l21_g lab=a2_q}
C {lab_pin.sym} 1040 850 0 1 {name=l21_t lab=a2_qb}
C {lab_pin.sym} 1040 880 0 1 {name=l21_b lab=VSS}
C {lab_pin.sym} 1040 910 0 1 {name=l21_s lab=VSS}
T {minimum: latch inverter} 960 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 880 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 880 0 0 {name=l22_g lab=a2_q}
C {lab_pin.sym} 1500 850 0 1 {name=l22_t lab=VDD}
C {lab_pin.sym} 1500 880 0 1 {name=l22_b lab=VDD}
C {lab_pin.sym} 1500 910 0 1 {name=l22_s lab=a2_qb}
T {minimum: latch inverter} 1420 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 880 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 880 0 0 {name=l23_g lab=a2_qb}
C {lab_pin.sym} 1960 850 0 1 {name=l23_t lab=VDD}
C {lab_pin.sym} 1960 880 0 1 {name=l23_b lab=VDD}
C {lab_pin.sym} 1960 910 0 1 {name=l23_s lab=a2_fp}
T {minimum: keeper, off while open} 1880 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 880 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 880 0 0 {name=l24_g lab=INLAT}
C {lab_pin.sym} 2420 850 0 1 {name=l24_t lab=a2_fp}
C {lab_pin.sym} 2420 880 0 1 {name=l24_b lab=VDD}
C {lab_pin.sym} 2420 910 0 1 {name=l24_s lab=a2_q}
T {minimum: keeper, off while open} 2340 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1140 0 0 {name=l25_g lab=inlat_b}
C {lab_pin.sym} 120 1110 0 1 {name=l25_t lab=a2_q}
C {lab_pin.sym} 120 1140 0 1 {name=l25_b lab=VSS}
C {lab_pin.sym} 120 1170 0 1 {name=l25_s lab=a2_fn}
T {minimum: keeper, off while open} 40 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1140 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1140 0 0 {name=l26_g lab=a2_qb}
C {lab_pin.sym} 580 1110 0 1 {name=l26_t lab=a2_fn}
C {lab_pin.sym} 580 1140 0 1 {name=l26_b lab=VSS}
C {lab_pin.sym} 580 1170 0 1 {name=l26_s lab=VSS}
T {minimum: keeper, off while open} 500 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1140 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1140 0 0 {name=l27_g lab=INLAT}
C {lab_pin.sym} 1040 1110 0 1 {name=l27_t lab=a3_q}
C {lab_pin.sym} 1040 1140 0 1 {name=l27_b lab=VSS}
C {lab_pin.sym} 1040 1170 0 1 {name=l27_s lab=A3}
T {minimum: latch input from the pin} 960 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1140 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1140 0 0 {name=l28_g lab=inlat_b}
C {lab_pin.sym} 1500 1110 0 1 {name=l28_t lab=A3}
C {lab_pin.sym} 1500 1140 0 1 {name=l28_b lab=VDD}
C {lab_pin.sym} 1500 1170 0 1 {name=l28_s lab=a3_q}
T {minimum: latch input from the pin} 1420 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1140 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1140 0 0 {name=l29_g lab=a3_q}
C {lab_pin.sym} 1960 1110 0 1 {name=l29_t lab=a3_qb}
C {lab_pin.sym} 1960 1140 0 1 {name=l29_b lab=VSS}
C {lab_pin.sym} 1960 1170 0 1 {name=l29_s lab=VSS}
T {minimum: latch inverter} 1880 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1140 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1140 0 0 {name=l30_g lab=a3_q}
C {lab_pin.sym} 2420 1110 0 1 {name=l30_t lab=VDD}
C {lab_pin.sym} 2420 1140 0 1 {name=l30_b lab=VDD}
C {lab_pin.sym} 2420 1170 0 1 {name=l30_s lab=a3_qb}
T {minimum: latch inverter} 2340 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1400 0 0 {name=l31_g lab=a3_qb}
C {lab_pin.sym} 120 1370 0 1 {name=l31_t lab=VDD}
C {lab_pin.sym} 120 1400 0 1 {name=l31_b lab=VDD}
C {lab_pin.sym} 120 1430 0 1 {name=l31_s lab=a3_fp}
T {minimum: keeper, off while open} 40 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1400 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1400 0 0 {name=l32_g lab=INLAT}
C {lab_pin.sym} 580 1370 0 1 {name=l32_t lab=a3_fp}
C {lab_pin.sym} 580 1400 0 1 {name=l32_b lab=VDD}
C {lab_pin.sym} 580 1430 0 1 {name=l32_s lab=a3_q}
T {minimum: keeper, off while open} 500 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1400 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1400 0 0 {name=l33_g lab=inlat_b}
C {lab_pin.sym} 1040 1370 0 1 {name=l33_t lab=a3_q}
C {lab_pin.sym} 1040 1400 0 1 {name=l33_b lab=VSS}
C {lab_pin.sym} 1040 1430 0 1 {name=l33_s lab=a3_fn}
T {minimum: keeper, off while open} 960 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1400 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1400 0 0 {name=l34_g lab=a3_qb}
C {lab_pin.sym} 1500 1370 0 1 {name=l34_t lab=a3_fn}
C {lab_pin.sym} 1500 1400 0 1 {name=l34_b lab=VSS}
C {lab_pin.sym} 1500 1430 0 1 {name=l34_s lab=VSS}
T {minimum: keeper, off while open} 1420 1455 0 0 0.2 0.2 {}
T {PA = {A1, A0}} 40 1530 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1660 0 0 {name=M35 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1660 0 0 {name=l35_g lab=a1_qb}
C {lab_pin.sym} 120 1630 0 1 {name=l35_t lab=pa0_b}
C {lab_pin.sym} 120 1660 0 1 {name=l35_b lab=VSS}
C {lab_pin.sym} 120 1690 0 1 {name=l35_s lab=pa0_n}
T {small: into the output inverter} 40 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1660 0 0 {name=M36 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1660 0 0 {name=l36_g lab=a0_qb}
C {lab_pin.sym} 580 1630 0 1 {name=l36_t lab=pa0_n}
C {lab_pin.sym} 580 1660 0 1 {name=l36_b lab=VSS}
C {lab_pin.sym} 580 1690 0 1 {name=l36_s lab=VSS}
T {small: into the output inverter} 500 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1660 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1660 0 0 {name=l37_g lab=a1_qb}
C {lab_pin.sym} 1040 1630 0 1 {name=l37_t lab=VDD}
C {lab_pin.sym} 1040 1660 0 1 {name=l37_b lab=VDD}
C {lab_pin.sym} 1040 1690 0 1 {name=l37_s lab=pa0_b}
T {small: into the output inverter} 960 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1660 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1660 0 0 {name=l38_g lab=a0_qb}
C {lab_pin.sym} 1500 1630 0 1 {name=l38_t lab=VDD}
C {lab_pin.sym} 1500 1660 0 1 {name=l38_b lab=VDD}
C {lab_pin.sym} 1500 1690 0 1 {name=l38_s lab=pa0_b}
T {small: into the output inverter} 1420 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1660 0 0 {name=M39 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1660 0 0 {name=l39_g lab=pa0_b}
C {lab_pin.sym} 1960 1630 0 1 {name=l39_t lab=PA0}
C {lab_pin.sym} 1960 1660 0 1 {name=l39_b lab=VSS}
C {lab_pin.sym} 1960 1690 0 1 {name=l39_s lab=VSS}
T {4 row gates + 20 fF wire in 1 ns} 1880 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1660 0 0 {name=M40 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1660 0 0 {name=l40_g lab=pa0_b}
C {lab_pin.sym} 2420 1630 0 1 {name=l40_t lab=VDD}
C {lab_pin.sym} 2420 1660 0 1 {name=l40_b lab=VDD}
C {lab_pin.sym} 2420 1690 0 1 {name=l40_s lab=PA0}
T {4 row gates + 20 fF wire in 1 ns} 2340 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1920 0 0 {name=M41 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1920 0 0 {name=l41_g lab=a1_qb}
C {lab_pin.sym} 120 1890 0 1 {name=l41_t lab=pa1_b}
C {lab_pin.sym} 120 1920 0 1 {name=l41_b lab=VSS}
C {lab_pin.sym} 120 1950 0 1 {name=l41_s lab=pa1_n}
T {small: into the output inverter} 40 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1920 0 0 {name=M42 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1920 0 0 {name=l42_g lab=a0_q}
C {lab_pin.sym} 580 1890 0 1 {name=l42_t lab=pa1_n}
C {lab_pin.sym} 580 1920 0 1 {name=l42_b lab=VSS}
C {lab_pin.sym} 580 1950 0 1 {name=l42_s lab=VSS}
T {small: into the output inverter} 500 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1920 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1920 0 0 {name=l43_g lab=a1_qb}
C {lab_pin.sym} 1040 1890 0 1 {name=l43_t lab=VDD}
C {lab_pin.sym} 1040 1920 0 1 {name=l43_b lab=VDD}
C {lab_pin.sym} 1040 1950 0 1 {name=l43_s lab=pa1_b}
T {small: into the output inverter} 960 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1920 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1920 0 0 {name=l44_g lab=a0_q}
C {lab_pin.sym} 1500 1890 0 1 {name=l44_t lab=VDD}
C {lab_pin.sym} 1500 1920 0 1 {name=l44_b lab=VDD}
C {lab_pin.sym} 1500 1950 0 1 {name=l44_s lab=pa1_b}
T {small: into the output inverter} 1420 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1920 0 0 {name=M45 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1920 0 0 {name=l45_g lab=pa1_b}
C {lab_pin.sym} 1960 1890 0 1 {name=l45_t lab=PA1}
C {lab_pin.sym} 1960 1920 0 1 {name=l45_b lab=VSS}
C {lab_pin.sym} 1960 1950 0 1 {name=l45_s lab=VSS}
T {4 row gates + 20 fF wire in 1 ns} 1880 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1920 0 0 {name=M46 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1920 0 0 {name=l46_g lab=pa1_b}
C {lab_pin.sym} 2420 1890 0 1 {name=l46_t lab=VDD}
C {lab_pin.sym} 2420 1920 0 1 {name=l46_b lab=VDD}
C {lab_pin.sym} 2420 1950 0 1 {name=l46_s lab=PA1}
T {4 row gates + 20 fF wire in 1 ns} 2340 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2180 0 0 {name=M47 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2180 0 0 {name=l47_g lab=a1_q}
C {lab_pin.sym} 120 2150 0 1 {name=l47_t lab=pa2_b}
C {lab_pin.sym} 120 2180 0 1 {name=l47_b lab=VSS}
C {lab_pin.sym} 120 2210 0 1 {name=l47_s lab=pa2_n}
T {small: into the output inverter} 40 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2180 0 0 {name=M48 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2180 0 0 {name=l48_g lab=a0_qb}
C {lab_pin.sym} 580 2150 0 1 {name=l48_t lab=pa2_n}
C {lab_pin.sym} 580 2180 0 1 {name=l48_b lab=VSS}
C {lab_pin.sym} 580 2210 0 1 {name=l48_s lab=VSS}
T {small: into the output inverter} 500 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2180 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2180 0 0 {name=l49_g lab=a1_q}
C {lab_pin.sym} 1040 2150 0 1 {name=l49_t lab=VDD}
C {lab_pin.sym} 1040 2180 0 1 {name=l49_b lab=VDD}
C {lab_pin.sym} 1040 2210 0 1 {name=l49_s lab=pa2_b}
T {small: into the output inverter} 960 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2180 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2180 0 0 {name=l50_g lab=a0_qb}
C {lab_pin.sym} 1500 2150 0 1 {name=l50_t lab=VDD}
C {lab_pin.sym} 1500 2180 0 1 {name=l50_b lab=VDD}
C {lab_pin.sym} 1500 2210 0 1 {name=l50_s lab=pa2_b}
T {small: into the output inverter} 1420 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 2180 0 0 {name=M51 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2180 0 0 {name=l51_g lab=pa2_b}
C {lab_pin.sym} 1960 2150 0 1 {name=l51_t lab=PA2}
C {lab_pin.sym} 1960 2180 0 1 {name=l51_b lab=VSS}
C {lab_pin.sym} 1960 2210 0 1 {name=l51_s lab=VSS}
T {4 row gates + 20 fF wire in 1 ns} 1880 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2180 0 0 {name=M52 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2180 0 0 {name=l52_g lab=pa2_b}
C {lab_pin.sym} 2420 2150 0 1 {name=l52_t lab=VDD}
C {lab_pin.sym} 2420 2180 0 1 {name=l52_b lab=VDD}
C {lab_pin.sym} 2420 2210 0 1 {name=l52_s lab=PA2}
T {4 row gates + 20 fF wire in 1 ns} 2340 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2440 0 0 {name=M53 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2440 0 0 {name=l53_g lab=a1_q}
C {lab_pin.sym} 120 2410 0 1 {name=l53_t lab=pa3_b}
C {lab_pin.sym} 120 2440 0 1 {name=l53_b lab=VSS}
C {lab_pin.sym} 120 2470 0 1 {name=l53_s lab=pa3_n}
T {small: into the output inverter} 40 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2440 0 0 {name=M54 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2440 0 0 {name=l54_g lab=a0_q}
C {lab_pin.sym} 580 2410 0 1 {name=l54_t lab=pa3_n}
C {lab_pin.sym} 580 2440 0 1 {name=l54_b lab=VSS}
C {lab_pin.sym} 580 2470 0 1 {name=l54_s lab=VSS}
T {small: into the output inverter} 500 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2440 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2440 0 0 {name=l55_g lab=a1_q}
C {lab_pin.sym} 1040 2410 0 1 {name=l55_t lab=VDD}
C {lab_pin.sym} 1040 2440 0 1 {name=l55_b lab=VDD}
C {lab_pin.sym} 1040 2470 0 1 {name=l55_s lab=pa3_b}
T {small: into the output inverter} 960 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2440 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2440 0 0 {name=l56_g lab=a0_q}
C {lab_pin.sym} 1500 2410 0 1 {name=l56_t lab=VDD}
C {lab_pin.sym} 1500 2440 0 1 {name=l56_b lab=VDD}
C {lab_pin.sym} 1500 2470 0 1 {name=l56_s lab=pa3_b}
T {small: into the output inverter} 1420 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 2440 0 0 {name=M57 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2440 0 0 {name=l57_g lab=pa3_b}
C {lab_pin.sym} 1960 2410 0 1 {name=l57_t lab=PA3}
C {lab_pin.sym} 1960 2440 0 1 {name=l57_b lab=VSS}
C {lab_pin.sym} 1960 2470 0 1 {name=l57_s lab=VSS}
T {4 row gates + 20 fF wire in 1 ns} 1880 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2440 0 0 {name=M58 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2440 0 0 {name=l58_g lab=pa3_b}
C {lab_pin.sym} 2420 2410 0 1 {name=l58_t lab=VDD}
C {lab_pin.sym} 2420 2440 0 1 {name=l58_b lab=VDD}
C {lab_pin.sym} 2420 2470 0 1 {name=l58_s lab=PA3}
T {4 row gates + 20 fF wire in 1 ns} 2340 2495 0 0 0.2 0.2 {}
T {PB = {A3, A2}} 40 2570 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2700 0 0 {name=M59 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2700 0 0 {name=l59_g lab=a3_qb}
C {lab_pin.sym} 120 2670 0 1 {name=l59_t lab=pb0_b}
C {lab_pin.sym} 120 2700 0 1 {name=l59_b lab=VSS}
C {lab_pin.sym} 120 2730 0 1 {name=l59_s lab=pb0_n}
T {small: into the output inverter} 40 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2700 0 0 {name=M60 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2700 0 0 {name=l60_g lab=a2_qb}
C {lab_pin.sym} 580 2670 0 1 {name=l60_t lab=pb0_n}
C {lab_pin.sym} 580 2700 0 1 {name=l60_b lab=VSS}
C {lab_pin.sym} 580 2730 0 1 {name=l60_s lab=VSS}
T {small: into the output inverter} 500 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2700 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2700 0 0 {name=l61_g lab=a3_qb}
C {lab_pin.sym} 1040 2670 0 1 {name=l61_t lab=VDD}
C {lab_pin.sym} 1040 2700 0 1 {name=l61_b lab=VDD}
C {lab_pin.sym} 1040 2730 0 1 {name=l61_s lab=pb0_b}
T {small: into the output inverter} 960 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2700 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2700 0 0 {name=l62_g lab=a2_qb}
C {lab_pin.sym} 1500 2670 0 1 {name=l62_t lab=VDD}
C {lab_pin.sym} 1500 2700 0 1 {name=l62_b lab=VDD}
C {lab_pin.sym} 1500 2730 0 1 {name=l62_s lab=pb0_b}
T {small: into the output inverter} 1420 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 2700 0 0 {name=M63 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2700 0 0 {name=l63_g lab=pb0_b}
C {lab_pin.sym} 1960 2670 0 1 {name=l63_t lab=PB0}
C {lab_pin.sym} 1960 2700 0 1 {name=l63_b lab=VSS}
C {lab_pin.sym} 1960 2730 0 1 {name=l63_s lab=VSS}
T {4 row gates + 20 fF wire in 1 ns} 1880 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2700 0 0 {name=M64 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2700 0 0 {name=l64_g lab=pb0_b}
C {lab_pin.sym} 2420 2670 0 1 {name=l64_t lab=VDD}
C {lab_pin.sym} 2420 2700 0 1 {name=l64_b lab=VDD}
C {lab_pin.sym} 2420 2730 0 1 {name=l64_s lab=PB0}
T {4 row gates + 20 fF wire in 1 ns} 2340 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2960 0 0 {name=M65 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2960 0 0 {name=l65_g lab=a3_qb}
C {lab_pin.sym} 120 2930 0 1 {name=l65_t lab=pb1_b}
C {lab_pin.sym} 120 2960 0 1 {name=l65_b lab=VSS}
C {lab_pin.sym} 120 2990 0 1 {name=l65_s lab=pb1_n}
T {small: into the output inverter} 40 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2960 0 0 {name=M66 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2960 0 0 {name=l66_g lab=a2_q}
C {lab_pin.sym} 580 2930 0 1 {name=l66_t lab=pb1_n}
C {lab_pin.sym} 580 2960 0 1 {name=l66_b lab=VSS}
C {lab_pin.sym} 580 2990 0 1 {name=l66_s lab=VSS}
T {small: into the output inverter} 500 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2960 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2960 0 0 {name=l67_g lab=a3_qb}
C {lab_pin.sym} 1040 2930 0 1 {name=l67_t lab=VDD}
C {lab_pin.sym} 1040 2960 0 1 {name=l67_b lab=VDD}
C {lab_pin.sym} 1040 2990 0 1 {name=l67_s lab=pb1_b}
T {small: into the output inverter} 960 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2960 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2960 0 0 {name=l68_g lab=a2_q}
C {lab_pin.sym} 1500 2930 0 1 {name=l68_t lab=VDD}
C {lab_pin.sym} 1500 2960 0 1 {name=l68_b lab=VDD}
C {lab_pin.sym} 1500 2990 0 1 {name=l68_s lab=pb1_b}
T {small: into the output inverter} 1420 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 2960 0 0 {name=M69 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2960 0 0 {name=l69_g lab=pb1_b}
C {lab_pin.sym} 1960 2930 0 1 {name=l69_t lab=PB1}
C {lab_pin.sym} 1960 2960 0 1 {name=l69_b lab=VSS}
C {lab_pin.sym} 1960 2990 0 1 {name=l69_s lab=VSS}
T {4 row gates + 20 fF wire in 1 ns} 1880 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2960 0 0 {name=M70 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2960 0 0 {name=l70_g lab=pb1_b}
C {lab_pin.sym} 2420 2930 0 1 {name=l70_t lab=VDD}
C {lab_pin.sym} 2420 2960 0 1 {name=l70_b lab=VDD}
C {lab_pin.sym} 2420 2990 0 1 {name=l70_s lab=PB1}
T {4 row gates + 20 fF wire in 1 ns} 2340 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3220 0 0 {name=M71 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 3220 0 0 {name=l71_g lab=a3_q}
C {lab_pin.sym} 120 3190 0 1 {name=l71_t lab=pb2_b}
C {lab_pin.sym} 120 3220 0 1 {name=l71_b lab=VSS}
C {lab_pin.sym} 120 3250 0 1 {name=l71_s lab=pb2_n}
T {small: into the output inverter} 40 3275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3220 0 0 {name=M72 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3220 0 0 {name=l72_g lab=a2_qb}
C {lab_pin.sym} 580 3190 0 1 {name=l72_t lab=pb2_n}
C {lab_pin.sym} 580 3220 0 1 {name=l72_b lab=VSS}
C {lab_pin.sym} 580 3250 0 1 {name=l72_s lab=VSS}
T {small: into the output inverter} 500 3275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 3220 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 3220 0 0 {name=l73_g lab=a3_q}
C {lab_pin.sym} 1040 3190 0 1 {name=l73_t lab=VDD}
C {lab_pin.sym} 1040 3220 0 1 {name=l73_b lab=VDD}
C {lab_pin.sym} 1040 3250 0 1 {name=l73_s lab=pb2_b}
T {small: into the output inverter} 960 3275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 3220 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3220 0 0 {name=l74_g lab=a2_qb}
C {lab_pin.sym} 1500 3190 0 1 {name=l74_t lab=VDD}
C {lab_pin.sym} 1500 3220 0 1 {name=l74_b lab=VDD}
C {lab_pin.sym} 1500 3250 0 1 {name=l74_s lab=pb2_b}
T {small: into the output inverter} 1420 3275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 3220 0 0 {name=M75 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3220 0 0 {name=l75_g lab=pb2_b}
C {lab_pin.sym} 1960 3190 0 1 {name=l75_t lab=PB2}
C {lab_pin.sym} 1960 3220 0 1 {name=l75_b lab=VSS}
C {lab_pin.sym} 1960 3250 0 1 {name=l75_s lab=VSS}
T {4 row gates + 20 fF wire in 1 ns} 1880 3275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3220 0 0 {name=M76 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 3220 0 0 {name=l76_g lab=pb2_b}
C {lab_pin.sym} 2420 3190 0 1 {name=l76_t lab=VDD}
C {lab_pin.sym} 2420 3220 0 1 {name=l76_b lab=VDD}
C {lab_pin.sym} 2420 3250 0 1 {name=l76_s lab=PB2}
T {4 row gates + 20 fF wire in 1 ns} 2340 3275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3480 0 0 {name=M77 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 3480 0 0 {name=l77_g lab=a3_q}
C {lab_pin.sym} 120 3450 0 1 {name=l77_t lab=pb3_b}
C {lab_pin.sym} 120 3480 0 1 {name=l77_b lab=VSS}
C {lab_pin.sym} 120 3510 0 1 {name=l77_s lab=pb3_n}
T {small: into the output inverter} 40 3535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3480 0 0 {name=M78 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3480 0 0 {name=l78_g lab=a2_q}
C {lab_pin.sym} 580 3450 0 1 {name=l78_t lab=pb3_n}
C {lab_pin.sym} 580 3480 0 1 {name=l78_b lab=VSS}
C {lab_pin.sym} 580 3510 0 1 {name=l78_s lab=VSS}
T {small: into the output inverter} 500 3535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 3480 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 3480 0 0 {name=l79_g lab=a3_q}
C {lab_pin.sym} 1040 3450 0 1 {name=l79_t lab=VDD}
C {lab_pin.sym} 1040 3480 0 1 {name=l79_b lab=VDD}
C {lab_pin.sym} 1040 3510 0 1 {name=l79_s lab=pb3_b}
T {small: into the output inverter} 960 3535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 3480 0 0 {name=M80 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3480 0 0 {name=l80_g lab=a2_q}
C {lab_pin.sym} 1500 3450 0 1 {name=l80_t lab=VDD}
C {lab_pin.sym} 1500 3480 0 1 {name=l80_b lab=VDD}
C {lab_pin.sym} 1500 3510 0 1 {name=l80_s lab=pb3_b}
T {small: into the output inverter} 1420 3535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 3480 0 0 {name=M81 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3480 0 0 {name=l81_g lab=pb3_b}
C {lab_pin.sym} 1960 3450 0 1 {name=l81_t lab=PB3}
C {lab_pin.sym} 1960 3480 0 1 {name=l81_b lab=VSS}
C {lab_pin.sym} 1960 3510 0 1 {name=l81_s lab=VSS}
T {4 row gates + 20 fF wire in 1 ns} 1880 3535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3480 0 0 {name=M82 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 3480 0 0 {name=l82_g lab=pb3_b}
C {lab_pin.sym} 2420 3450 0 1 {name=l82_t lab=VDD}
C {lab_pin.sym} 2420 3480 0 1 {name=l82_b lab=VDD}
C {lab_pin.sym} 2420 3510 0 1 {name=l82_s lab=PB3}
T {4 row gates + 20 fF wire in 1 ns} 2340 3535 0 0 0.2 0.2 {}
