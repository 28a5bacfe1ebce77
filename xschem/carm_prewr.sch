v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 30 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 60 0 0 {name=p3 lab=D}
C {ipin.sym} -300 90 0 0 {name=p4 lab=M}
C {ipin.sym} -300 120 0 0 {name=p5 lab=WBACK}
C {ipin.sym} -300 150 0 0 {name=p6 lab=PCH_B}
C {ipin.sym} -300 180 0 0 {name=p7 lab=GND_BL}
C {ipin.sym} -300 210 0 0 {name=p8 lab=SEN}
C {ipin.sym} -300 240 0 0 {name=p9 lab=WDE}
C {ipin.sym} -300 270 0 0 {name=p10 lab=SELWB}
C {ipin.sym} -300 300 0 0 {name=p11 lab=INLAT}
C {iopin.sym} -300 330 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p13 lab=VSS}
T {D AND M LATCHES} 40 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l1_g lab=INLAT}
C {lab_pin.sym} 120 70 0 1 {name=l1_t lab=inlat_b}
C {lab_pin.sym} 120 100 0 1 {name=l1_b lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l1_s lab=VSS}
T {minimum: two latch clocks} 40 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 100 0 0 {name=l2_g lab=INLAT}
C {lab_pin.sym} 580 70 0 1 {name=l2_t lab=VDD}
C {lab_pin.sym} 580 100 0 1 {name=l2_b lab=VDD}
C {lab_pin.sym} 580 130 0 1 {name=l2_s lab=inlat_b}
T {minimum: two latch clocks} 500 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 100 0 0 {name=l3_g lab=INLAT}
C {lab_pin.sym} 1040 70 0 1 {name=l3_t lab=d_q}
C {lab_pin.sym} 1040 100 0 1 {name=l3_b lab=VSS}
C {lab_pin.sym} 1040 130 0 1 {name=l3_s lab=D}
T {minimum: latch input from the pin} 960 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 100 0 0 {name=l4_g lab=inlat_b}
C {lab_pin.sym} 1500 70 0 1 {name=l4_t lab=D}
C {lab_pin.sym} 1500 100 0 1 {name=l4_b lab=VDD}
C {lab_pin.sym} 1500 130 0 1 {name=l4_s lab=d_q}
T {minimum: latch input from the pin} 1420 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 100 0 0 {name=l5_g lab=d_q}
C {lab_pin.sym} 1960 70 0 1 {name=l5_t lab=d_qb}
C {lab_pin.sym} 1960 100 0 1 {name=l5_b lab=VSS}
C {lab_pin.sym} 1960 130 0 1 {name=l5_s lab=VSS}
T {minimum: latch inverter} 1880 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l6_g lab=d_q}
C {lab_pin.sym} 2420 70 0 1 {name=l6_t lab=VDD}
C {lab_pin.sym} 2420 100 0 1 {name=l6_b lab=VDD}
C {lab_pin.sym} 2420 130 0 1 {name=l6_s lab=d_qb}
T {minimum: latch inverter} 2340 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 360 0 0 {name=l7_g lab=d_qb}
C {lab_pin.sym} 120 330 0 1 {name=l7_t lab=VDD}
C {lab_pin.sym} 120 360 0 1 {name=l7_b lab=VDD}
C {lab_pin.sym} 120 390 0 1 {name=l7_s lab=d_fp}
T {minimum: keeper, off while open} 40 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 360 0 0 {name=l8_g lab=INLAT}
C {lab_pin.sym} 580 330 0 1 {name=l8_t lab=d_fp}
C {lab_pin.sym} 580 360 0 1 {name=l8_b lab=VDD}
C {lab_pin.sym} 580 390 0 1 {name=l8_s lab=d_q}
T {minimum: keeper, off while open} 500 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 360 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 360 0 0 {name=l9_g lab=inlat_b}
C {lab_pin.sym} 1040 330 0 1 {name=l9_t lab=d_q}
C {lab_pin.sym} 1040 360 0 1 {name=l9_b lab=VSS}
C {lab_pin.sym} 1040 390 0 1 {name=l9_s lab=d_fn}
T {minimum: keeper, off while open} 960 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 360 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 360 0 0 {name=l10_g lab=d_qb}
C {lab_pin.sym} 1500 330 0 1 {name=l10_t lab=d_fn}
C {lab_pin.sym} 1500 360 0 1 {name=l10_b lab=VSS}
C {lab_pin.sym} 1500 390 0 1 {name=l10_s lab=VSS}
T {minimum: keeper, off while open} 1420 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 360 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 360 0 0 {name=l11_g lab=INLAT}
C {lab_pin.sym} 1960 330 0 1 {name=l11_t lab=m_q}
C {lab_pin.sym} 1960 360 0 1 {name=l11_b lab=VSS}
C {lab_pin.sym} 1960 390 0 1 {name=l11_s lab=M}
T {minimum: latch input from the pin} 1880 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 360 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 360 0 0 {name=l12_g lab=inlat_b}
C {lab_pin.sym} 2420 330 0 1 {name=l12_t lab=M}
C {lab_pin.sym} 2420 360 0 1 {name=l12_b lab=VDD}
C {lab_pin.sym} 2420 390 0 1 {name=l12_s lab=m_q}
T {minimum: latch input from the pin} 2340 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 620 0 0 {name=l13_g lab=m_q}
C {lab_pin.sym} 120 590 0 1 {name=l13_t lab=m_qb}
C {lab_pin.sym} 120 620 0 1 {name=l13_b lab=VSS}
C {lab_pin.sym} 120 650 0 1 {name=l13_s lab=VSS}
T {minimum: latch inverter} 40 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 620 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 620 0 0 {name=l14_g lab=m_q}
C {lab_pin.sym} 580 590 0 1 {name=l14_t lab=VDD}
C {lab_pin.sym} 580 620 0 1 {name=l14_b lab=VDD}
C {lab_pin.sym} 580 650 0 1 {name=l14_s lab=m_qb}
T {minimum: latch inverter} 500 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 620 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 620 0 0 {name=l15_g lab=m_qb}
C {lab_pin.sym} 1040 590 0 1 {name=l15_t lab=VDD}
C {lab_pin.sym} 1040 620 0 1 {name=l15_b lab=VDD}
C {lab_pin.sym} 1040 650 0 1 {name=l15_s lab=m_fp}
T {minimum: keeper, off while open} 960 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 620 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 620 0 0 {name=l16_g lab=INLAT}
C {lab_pin.sym} 1500 590 0 1 {name=l16_t lab=m_fp}
C {lab_pin.sym} 1500 620 0 1 {name=l16_b lab=VDD}
C {lab_pin.sym} 1500 650 0 1 {name=l16_s lab=m_q}
T {minimum: keeper, off while open} 1420 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 620 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 620 0 0 {name=l17_g lab=inlat_b}
C {lab_pin.sym} 1960 590 0 1 {name=l17_t lab=m_q}
C {lab_pin.sym} 1960 620 0 1 {name=l17_b lab=VSS}
C {lab_pin.sym} 1960 650 0 1 {name=l17_s lab=m_fn}
T {minimum: keeper, off while open} 1880 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 620 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 620 0 0 {name=l18_g lab=m_qb}
C {lab_pin.sym} 2420 590 0 1 {name=l18_t lab=m_fn}
C {lab_pin.sym} 2420 620 0 1 {name=l18_b lab=VSS}
C {lab_pin.sym} 2420 650 0 1 {name=l18_s lab=VSS}
T {minimum: keeper, off while open} 2340 675 0 0 0.2 0.2 {}
T {PRECHARGE AND EQUALISER} 40 750 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 880 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 880 0 0 {name=l19_g lab=PCH_B}
C {lab_pin.sym} 120 850 0 1 {name=l19_t lab=VDD}
C {lab_pin.sym} 120 880 0 1 {name=l19_b lab=VDD}
C {lab_pin.sym} 120 910 0 1 {name=l19_s lab=BL}
T {50 fF to 0.95 VDD in 1.5 ns at sf_cold} 40 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 880 0 0 {name=M20 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 880 0 0 {name=l20_g lab=PCH_B}
C {lab_pin.sym} 580 850 0 1 {name=l20_t lab=VDD}
C {lab_pin.sym} 580 880 0 1 {name=l20_b lab=VDD}
C {lab_pin.sym} 580 910 0 1 {name=l20_s lab=BLB}
T {50 fF to 0.95 VDD in 1.5 ns at sf_cold} 500 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 880 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 880 0 0 {name=l21_g lab=PCH_B}
C {lab_pin.sym} 1040 850 0 1 {name=l21_t lab=BL}
C {lab_pin.sym} 1040 880 0 1 {name=l21_b lab=VDD}
C {lab_pin.sym} 1040 910 0 1 {name=l21_s lab=BLB}
T {equaliser} 960 935 0 0 0.2 0.2 {}
T {GROUNDING = GND_BL + SEN M} 40 1010 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1140 0 0 {name=l22_g lab=GND_BL}
C {lab_pin.sym} 120 1110 0 1 {name=l22_t lab=ground_on_b}
C {lab_pin.sym} 120 1140 0 1 {name=l22_b lab=VSS}
C {lab_pin.sym} 120 1170 0 1 {name=l22_s lab=VSS}
T {grounding off fast at the search edge} 40 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1140 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1140 0 0 {name=l23_g lab=SEN}
C {lab_pin.sym} 580 1110 0 1 {name=l23_t lab=ground_on_b}
C {lab_pin.sym} 580 1140 0 1 {name=l23_b lab=VSS}
C {lab_pin.sym} 580 1170 0 1 {name=l23_s lab=ground_n1}
T {grounding off fast at the search edge} 500 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1140 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1140 0 0 {name=l24_g lab=m_q}
C {lab_pin.sym} 1040 1110 0 1 {name=l24_t lab=ground_n1}
C {lab_pin.sym} 1040 1140 0 1 {name=l24_b lab=VSS}
C {lab_pin.sym} 1040 1170 0 1 {name=l24_s lab=VSS}
T {grounding off fast at the search edge} 960 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1140 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1140 0 0 {name=l25_g lab=GND_BL}
C {lab_pin.sym} 1500 1110 0 1 {name=l25_t lab=ground_p1}
C {lab_pin.sym} 1500 1140 0 1 {name=l25_b lab=VDD}
C {lab_pin.sym} 1500 1170 0 1 {name=l25_s lab=ground_on_b}
T {grounding off at the search edge: 0.84, light on SEN and GND_BL} 1420 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 1140 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1140 0 0 {name=l26_g lab=SEN}
C {lab_pin.sym} 1960 1110 0 1 {name=l26_t lab=VDD}
C {lab_pin.sym} 1960 1140 0 1 {name=l26_b lab=VDD}
C {lab_pin.sym} 1960 1170 0 1 {name=l26_s lab=ground_p1}
T {grounding off at the search edge: 0.84, light on SEN and GND_BL} 1880 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1140 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1140 0 0 {name=l27_g lab=m_q}
C {lab_pin.sym} 2420 1110 0 1 {name=l27_t lab=VDD}
C {lab_pin.sym} 2420 1140 0 1 {name=l27_b lab=VDD}
C {lab_pin.sym} 2420 1170 0 1 {name=l27_s lab=ground_p1}
T {grounding off at the search edge: 0.84, light on SEN and GND_BL} 2340 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1400 0 0 {name=l28_g lab=ground_on_b}
C {lab_pin.sym} 120 1370 0 1 {name=l28_t lab=ground_on}
C {lab_pin.sym} 120 1400 0 1 {name=l28_b lab=VSS}
C {lab_pin.sym} 120 1430 0 1 {name=l28_s lab=VSS}
T {into two 0.6 um grounding gates} 40 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1400 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1400 0 0 {name=l29_g lab=ground_on_b}
C {lab_pin.sym} 580 1370 0 1 {name=l29_t lab=VDD}
C {lab_pin.sym} 580 1400 0 1 {name=l29_b lab=VDD}
C {lab_pin.sym} 580 1430 0 1 {name=l29_s lab=ground_on}
T {into two 0.6 um grounding gates} 500 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1400 0 0 {name=M30 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1400 0 0 {name=l30_g lab=ground_on}
C {lab_pin.sym} 1040 1370 0 1 {name=l30_t lab=BL}
C {lab_pin.sym} 1040 1400 0 1 {name=l30_b lab=VSS}
C {lab_pin.sym} 1040 1430 0 1 {name=l30_s lab=VSS}
T {50 fF to ground in 0.81 ns at fs_hot (prewr_drive block run), sized down for search energy} 960 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1400 0 0 {name=M31 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1400 0 0 {name=l31_g lab=ground_on}
C {lab_pin.sym} 1500 1370 0 1 {name=l31_t lab=BLB}
C {lab_pin.sym} 1500 1400 0 1 {name=l31_b lab=VSS}
C {lab_pin.sym} 1500 1430 0 1 {name=l31_s lab=VSS}
T {50 fF to ground in 0.81 ns at fs_hot (prewr_drive block run), sized down for search energy} 1420 1455 0 0 0.2 0.2 {}
T {DATA SELECT} 40 1530 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1660 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1660 0 0 {name=l32_g lab=SELWB}
C {lab_pin.sym} 120 1630 0 1 {name=l32_t lab=selwb_b}
C {lab_pin.sym} 120 1660 0 1 {name=l32_b lab=VSS}
C {lab_pin.sym} 120 1690 0 1 {name=l32_s lab=VSS}
T {minimum: select} 40 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1660 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1660 0 0 {name=l33_g lab=SELWB}
C {lab_pin.sym} 580 1630 0 1 {name=l33_t lab=VDD}
C {lab_pin.sym} 580 1660 0 1 {name=l33_b lab=VDD}
C {lab_pin.sym} 580 1690 0 1 {name=l33_s lab=selwb_b}
T {minimum: select} 500 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1660 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1660 0 0 {name=l34_g lab=selwb_b}
C {lab_pin.sym} 1040 1630 0 1 {name=l34_t lab=data}
C {lab_pin.sym} 1040 1660 0 1 {name=l34_b lab=VSS}
C {lab_pin.sym} 1040 1690 0 1 {name=l34_s lab=d_q}
T {minimum: latched D} 960 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1660 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1660 0 0 {name=l35_g lab=SELWB}
C {lab_pin.sym} 1500 1630 0 1 {name=l35_t lab=d_q}
C {lab_pin.sym} 1500 1660 0 1 {name=l35_b lab=VDD}
C {lab_pin.sym} 1500 1690 0 1 {name=l35_s lab=data}
T {minimum: latched D} 1420 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1660 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1660 0 0 {name=l36_g lab=SELWB}
C {lab_pin.sym} 1960 1630 0 1 {name=l36_t lab=data}
C {lab_pin.sym} 1960 1660 0 1 {name=l36_b lab=VSS}
C {lab_pin.sym} 1960 1690 0 1 {name=l36_s lab=WBACK}
T {minimum: write-back} 1880 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1660 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1660 0 0 {name=l37_g lab=selwb_b}
C {lab_pin.sym} 2420 1630 0 1 {name=l37_t lab=WBACK}
C {lab_pin.sym} 2420 1660 0 1 {name=l37_b lab=VDD}
C {lab_pin.sym} 2420 1690 0 1 {name=l37_s lab=data}
T {minimum: write-back} 2340 1715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1920 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1920 0 0 {name=l38_g lab=data}
C {lab_pin.sym} 120 1890 0 1 {name=l38_t lab=data_b}
C {lab_pin.sym} 120 1920 0 1 {name=l38_b lab=VSS}
C {lab_pin.sym} 120 1950 0 1 {name=l38_s lab=VSS}
T {minimum: one predriver input} 40 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1920 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1920 0 0 {name=l39_g lab=data}
C {lab_pin.sym} 580 1890 0 1 {name=l39_t lab=VDD}
C {lab_pin.sym} 580 1920 0 1 {name=l39_b lab=VDD}
C {lab_pin.sym} 580 1950 0 1 {name=l39_s lab=data_b}
T {minimum: one predriver input} 500 1975 0 0 0.2 0.2 {}
T {PREDRIVERS: PU_B = !(DATA (WDE + SEN !M))} 40 2050 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2180 0 0 {name=M40 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2180 0 0 {name=l40_g lab=data}
C {lab_pin.sym} 120 2150 0 1 {name=l40_t lab=pu_bl_b}
C {lab_pin.sym} 120 2180 0 1 {name=l40_b lab=VSS}
C {lab_pin.sym} 120 2210 0 1 {name=l40_s lab=pre_x}
T {3-stack into the 2 um pull-up gate} 40 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2180 0 0 {name=M41 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2180 0 0 {name=l41_g lab=data_b}
C {lab_pin.sym} 580 2150 0 1 {name=l41_t lab=pu_blb_b}
C {lab_pin.sym} 580 2180 0 1 {name=l41_b lab=VSS}
C {lab_pin.sym} 580 2210 0 1 {name=l41_s lab=pre_x}
T {3-stack into the 2 um pull-up gate} 500 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2180 0 0 {name=M42 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2180 0 0 {name=l42_g lab=WDE}
C {lab_pin.sym} 1040 2150 0 1 {name=l42_t lab=pre_x}
C {lab_pin.sym} 1040 2180 0 1 {name=l42_b lab=VSS}
C {lab_pin.sym} 1040 2210 0 1 {name=l42_s lab=VSS}
T {write enable, 2-stack} 960 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2180 0 0 {name=M43 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2180 0 0 {name=l43_g lab=SEN}
C {lab_pin.sym} 1500 2150 0 1 {name=l43_t lab=pre_x}
C {lab_pin.sym} 1500 2180 0 1 {name=l43_b lab=VSS}
C {lab_pin.sym} 1500 2210 0 1 {name=l43_s lab=pre_y}
T {3-stack into the 2 um pull-up gate} 1420 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 2180 0 0 {name=M44 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2180 0 0 {name=l44_g lab=m_qb}
C {lab_pin.sym} 1960 2150 0 1 {name=l44_t lab=pre_y}
C {lab_pin.sym} 1960 2180 0 1 {name=l44_b lab=VSS}
C {lab_pin.sym} 1960 2210 0 1 {name=l44_s lab=VSS}
T {3-stack into the 2 um pull-up gate} 1880 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2180 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2180 0 0 {name=l45_g lab=data}
C {lab_pin.sym} 2420 2150 0 1 {name=l45_t lab=VDD}
C {lab_pin.sym} 2420 2180 0 1 {name=l45_b lab=VDD}
C {lab_pin.sym} 2420 2210 0 1 {name=l45_s lab=pu_bl_b}
T {pull-up off on data} 2340 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2440 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2440 0 0 {name=l46_g lab=WDE}
C {lab_pin.sym} 120 2410 0 1 {name=l46_t lab=VDD}
C {lab_pin.sym} 120 2440 0 1 {name=l46_b lab=VDD}
C {lab_pin.sym} 120 2470 0 1 {name=l46_s lab=pre_bl_p}
T {minimum: turn-off only} 40 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2440 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2440 0 0 {name=l47_g lab=SEN}
C {lab_pin.sym} 580 2410 0 1 {name=l47_t lab=pre_bl_p}
C {lab_pin.sym} 580 2440 0 1 {name=l47_b lab=VDD}
C {lab_pin.sym} 580 2470 0 1 {name=l47_s lab=pu_bl_b}
T {minimum: turn-off only, light SEN} 500 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2440 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2440 0 0 {name=l48_g lab=m_qb}
C {lab_pin.sym} 1040 2410 0 1 {name=l48_t lab=pre_bl_p}
C {lab_pin.sym} 1040 2440 0 1 {name=l48_b lab=VDD}
C {lab_pin.sym} 1040 2470 0 1 {name=l48_s lab=pu_bl_b}
T {minimum: turn-off only} 960 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2440 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2440 0 0 {name=l49_g lab=data_b}
C {lab_pin.sym} 1500 2410 0 1 {name=l49_t lab=VDD}
C {lab_pin.sym} 1500 2440 0 1 {name=l49_b lab=VDD}
C {lab_pin.sym} 1500 2470 0 1 {name=l49_s lab=pu_blb_b}
T {pull-up off on data} 1420 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 2440 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2440 0 0 {name=l50_g lab=WDE}
C {lab_pin.sym} 1960 2410 0 1 {name=l50_t lab=VDD}
C {lab_pin.sym} 1960 2440 0 1 {name=l50_b lab=VDD}
C {lab_pin.sym} 1960 2470 0 1 {name=l50_s lab=pre_blb_p}
T {minimum: turn-off only} 1880 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2440 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2440 0 0 {name=l51_g lab=SEN}
C {lab_pin.sym} 2420 2410 0 1 {name=l51_t lab=pre_blb_p}
C {lab_pin.sym} 2420 2440 0 1 {name=l51_b lab=VDD}
C {lab_pin.sym} 2420 2470 0 1 {name=l51_s lab=pu_blb_b}
T {minimum: turn-off only, light SEN} 2340 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2700 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2700 0 0 {name=l52_g lab=m_qb}
C {lab_pin.sym} 120 2670 0 1 {name=l52_t lab=pre_blb_p}
C {lab_pin.sym} 120 2700 0 1 {name=l52_b lab=VDD}
C {lab_pin.sym} 120 2730 0 1 {name=l52_s lab=pu_blb_b}
T {minimum: turn-off only} 40 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2700 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2700 0 0 {name=l53_g lab=pu_blb_b}
C {lab_pin.sym} 580 2670 0 1 {name=l53_t lab=pd_bl}
C {lab_pin.sym} 580 2700 0 1 {name=l53_b lab=VSS}
C {lab_pin.sym} 580 2730 0 1 {name=l53_s lab=VSS}
T {into the 1.0 um BL pull-down} 500 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2700 0 0 {name=M54 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2700 0 0 {name=l54_g lab=pu_blb_b}
C {lab_pin.sym} 1040 2670 0 1 {name=l54_t lab=VDD}
C {lab_pin.sym} 1040 2700 0 1 {name=l54_b lab=VDD}
C {lab_pin.sym} 1040 2730 0 1 {name=l54_s lab=pd_bl}
T {into the 1.0 um BL pull-down} 960 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2700 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2700 0 0 {name=l55_g lab=pu_bl_b}
C {lab_pin.sym} 1500 2670 0 1 {name=l55_t lab=pd_blb}
C {lab_pin.sym} 1500 2700 0 1 {name=l55_b lab=VSS}
C {lab_pin.sym} 1500 2730 0 1 {name=l55_s lab=VSS}
T {into the 1.0 um BLB pull-down} 1420 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 2700 0 0 {name=M56 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2700 0 0 {name=l56_g lab=pu_bl_b}
C {lab_pin.sym} 1960 2670 0 1 {name=l56_t lab=VDD}
C {lab_pin.sym} 1960 2700 0 1 {name=l56_b lab=VDD}
C {lab_pin.sym} 1960 2730 0 1 {name=l56_s lab=pd_blb}
T {into the 1.0 um BLB pull-down} 1880 2755 0 0 0.2 0.2 {}
T {LINE DRIVERS} 40 2830 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2960 0 0 {name=M57 L=0.15 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2960 0 0 {name=l57_g lab=pu_bl_b}
C {lab_pin.sym} 120 2930 0 1 {name=l57_t lab=VDD}
C {lab_pin.sym} 120 2960 0 1 {name=l57_b lab=VDD}
C {lab_pin.sym} 120 2990 0 1 {name=l57_s lab=BL}
T {50 fF far end up to 50% in 0.29 ns at tt (prewr_drive block run), sized down for search energy} 40 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2960 0 0 {name=M58 L=0.15 W=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2960 0 0 {name=l58_g lab=pd_bl}
C {lab_pin.sym} 580 2930 0 1 {name=l58_t lab=BL}
C {lab_pin.sym} 580 2960 0 1 {name=l58_b lab=VSS}
C {lab_pin.sym} 580 2990 0 1 {name=l58_s lab=VSS}
T {50 fF far end down to 50% in 0.24 ns at tt (prewr_drive block run), sized down for search energy} 500 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2960 0 0 {name=M59 L=0.15 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2960 0 0 {name=l59_g lab=pu_blb_b}
C {lab_pin.sym} 1040 2930 0 1 {name=l59_t lab=VDD}
C {lab_pin.sym} 1040 2960 0 1 {name=l59_b lab=VDD}
C {lab_pin.sym} 1040 2990 0 1 {name=l59_s lab=BLB}
T {50 fF far end up to 50% in 0.29 ns at tt (prewr_drive block run), sized down for search energy} 960 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2960 0 0 {name=M60 L=0.15 W=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2960 0 0 {name=l60_g lab=pd_blb}
C {lab_pin.sym} 1500 2930 0 1 {name=l60_t lab=BLB}
C {lab_pin.sym} 1500 2960 0 1 {name=l60_b lab=VSS}
C {lab_pin.sym} 1500 2990 0 1 {name=l60_s lab=VSS}
T {50 fF far end down to 50% in 0.24 ns at tt (prewr_drive block run), sized down for search energy} 1420 3015 0 0 0.2 0.2 {}
