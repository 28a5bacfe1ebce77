v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=PA}
C {ipin.sym} -300 30 0 0 {name=p2 lab=PB}
C {ipin.sym} -300 60 0 0 {name=p3 lab=XSEL}
C {ipin.sym} -300 90 0 0 {name=p4 lab=WLEN}
C {ipin.sym} -300 120 0 0 {name=p5 lab=DW}
C {ipin.sym} -300 150 0 0 {name=p6 lab=INLAT}
C {opin.sym} -300 180 0 0 {name=p7 lab=WL}
C {iopin.sym} -300 210 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p9 lab=VSS}
T {XSEL LATCH} 40 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l1_g lab=INLAT}
C {lab_pin.sym} 120 70 0 1 {name=l1_t lab=inlat_b}
C {lab_pin.sym} 120 100 0 1 {name=l1_b lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l1_s lab=VSS}
T {minimum: one latch clock} 40 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 100 0 0 {name=l2_g lab=INLAT}
C {lab_pin.sym} 580 70 0 1 {name=l2_t lab=VDD}
C {lab_pin.sym} 580 100 0 1 {name=l2_b lab=VDD}
C {lab_pin.sym} 580 130 0 1 {name=l2_s lab=inlat_b}
T {minimum: one latch clock} 500 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 100 0 0 {name=l3_g lab=INLAT}
C {lab_pin.sym} 1040 70 0 1 {name=l3_t lab=xsel_q}
C {lab_pin.sym} 1040 100 0 1 {name=l3_b lab=VSS}
C {lab_pin.sym} 1040 130 0 1 {name=l3_s lab=XSEL}
T {minimum: latch input from the pin} 960 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 100 0 0 {name=l4_g lab=inlat_b}
C {lab_pin.sym} 1500 70 0 1 {name=l4_t lab=XSEL}
C {lab_pin.sym} 1500 100 0 1 {name=l4_b lab=VDD}
C {lab_pin.sym} 1500 130 0 1 {name=l4_s lab=xsel_q}
T {minimum: latch input from the pin} 1420 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 100 0 0 {name=l5_g lab=xsel_q}
C {lab_pin.sym} 1960 70 0 1 {name=l5_t lab=xsel_qb}
C {lab_pin.sym} 1960 100 0 1 {name=l5_b lab=VSS}
C {lab_pin.sym} 1960 130 0 1 {name=l5_s lab=VSS}
T {minimum: latch inverter} 1880 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l6_g lab=xsel_q}
C {lab_pin.sym} 2420 70 0 1 {name=l6_t lab=VDD}
C {lab_pin.sym} 2420 100 0 1 {name=l6_b lab=VDD}
C {lab_pin.sym} 2420 130 0 1 {name=l6_s lab=xsel_qb}
T {minimum: latch inverter} 2340 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 360 0 0 {name=l7_g lab=xsel_qb}
C {lab_pin.sym} 120 330 0 1 {name=l7_t lab=VDD}
C {lab_pin.sym} 120 360 0 1 {name=l7_b lab=VDD}
C {lab_pin.sym} 120 390 0 1 {name=l7_s lab=xsel_fp}
T {minimum: keeper, off while open} 40 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 360 0 0 {name=l8_g lab=INLAT}
C {lab_pin.sym} 580 330 0 1 {name=l8_t lab=xsel_fp}
C {lab_pin.sym} 580 360 0 1 {name=l8_b lab=VDD}
C {lab_pin.sym} 580 390 0 1 {name=l8_s lab=xsel_q}
T {minimum: keeper, off while open} 500 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 360 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 360 0 0 {name=l9_g lab=inlat_b}
C {lab_pin.sym} 1040 330 0 1 {name=l9_t lab=xsel_q}
C {lab_pin.sym} 1040 360 0 1 {name=l9_b lab=VSS}
C {lab_pin.sym} 1040 390 0 1 {name=l9_s lab=xsel_fn}
T {minimum: keeper, off while open} 960 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 360 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 360 0 0 {name=l10_g lab=xsel_qb}
C {lab_pin.sym} 1500 330 0 1 {name=l10_t lab=xsel_fn}
C {lab_pin.sym} 1500 360 0 1 {name=l10_b lab=VSS}
C {lab_pin.sym} 1500 390 0 1 {name=l10_s lab=VSS}
T {minimum: keeper, off while open} 1420 415 0 0 0.2 0.2 {}
T {WL_B = !(WLEN PA PB + DW XSEL)} 40 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 620 0 0 {name=l11_g lab=WLEN}
C {lab_pin.sym} 120 590 0 1 {name=l11_t lab=wl_b}
C {lab_pin.sym} 120 620 0 1 {name=l11_b lab=VSS}
C {lab_pin.sym} 120 650 0 1 {name=l11_s lab=dec_n1}
T {late WLEN at the output, 3-stack, WL_B down in 50 ps} 40 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 620 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 620 0 0 {name=l12_g lab=PA}
C {lab_pin.sym} 580 590 0 1 {name=l12_t lab=dec_n1}
C {lab_pin.sym} 580 620 0 1 {name=l12_b lab=VSS}
C {lab_pin.sym} 580 650 0 1 {name=l12_s lab=dec_n2}
T {3-stack, WL_B down in 50 ps} 500 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 620 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 620 0 0 {name=l13_g lab=PB}
C {lab_pin.sym} 1040 590 0 1 {name=l13_t lab=dec_n2}
C {lab_pin.sym} 1040 620 0 1 {name=l13_b lab=VSS}
C {lab_pin.sym} 1040 650 0 1 {name=l13_s lab=VSS}
T {3-stack, WL_B down in 50 ps} 960 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 620 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 620 0 0 {name=l14_g lab=DW}
C {lab_pin.sym} 1500 590 0 1 {name=l14_t lab=wl_b}
C {lab_pin.sym} 1500 620 0 1 {name=l14_b lab=VSS}
C {lab_pin.sym} 1500 650 0 1 {name=l14_s lab=dw_n1}
T {late DW at the output, as WLEN path} 1420 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 620 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 620 0 0 {name=l15_g lab=xsel_q}
C {lab_pin.sym} 1960 590 0 1 {name=l15_t lab=dw_n1}
C {lab_pin.sym} 1960 620 0 1 {name=l15_b lab=VSS}
C {lab_pin.sym} 1960 650 0 1 {name=l15_s lab=VSS}
T {as WLEN path} 1880 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 620 0 0 {name=M16 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 620 0 0 {name=l16_g lab=DW}
C {lab_pin.sym} 2420 590 0 1 {name=l16_t lab=VDD}
C {lab_pin.sym} 2420 620 0 1 {name=l16_b lab=VDD}
C {lab_pin.sym} 2420 650 0 1 {name=l16_s lab=wl_p1}
T {2-stack pull-up: WL off before precharge} 2340 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 880 0 0 {name=M17 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 880 0 0 {name=l17_g lab=xsel_q}
C {lab_pin.sym} 120 850 0 1 {name=l17_t lab=VDD}
C {lab_pin.sym} 120 880 0 1 {name=l17_b lab=VDD}
C {lab_pin.sym} 120 910 0 1 {name=l17_s lab=wl_p1}
T {2-stack pull-up: WL off before precharge} 40 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 880 0 0 {name=M18 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 880 0 0 {name=l18_g lab=WLEN}
C {lab_pin.sym} 580 850 0 1 {name=l18_t lab=wl_p1}
C {lab_pin.sym} 580 880 0 1 {name=l18_b lab=VDD}
C {lab_pin.sym} 580 910 0 1 {name=l18_s lab=wl_b}
T {2-stack pull-up: WL off before precharge} 500 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 880 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 880 0 0 {name=l19_g lab=PA}
C {lab_pin.sym} 1040 850 0 1 {name=l19_t lab=wl_p1}
C {lab_pin.sym} 1040 880 0 1 {name=l19_b lab=VDD}
C {lab_pin.sym} 1040 910 0 1 {name=l19_s lab=wl_b}
T {2-stack pull-up: WL off before precharge} 960 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 880 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 880 0 0 {name=l20_g lab=PB}
C {lab_pin.sym} 1500 850 0 1 {name=l20_t lab=wl_p1}
C {lab_pin.sym} 1500 880 0 1 {name=l20_b lab=VDD}
C {lab_pin.sym} 1500 910 0 1 {name=l20_s lab=wl_b}
T {2-stack pull-up: WL off before precharge} 1420 935 0 0 0.2 0.2 {}
T {DRIVER} 40 1010 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=M21 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1140 0 0 {name=l21_g lab=wl_b}
C {lab_pin.sym} 120 1110 0 1 {name=l21_t lab=WL}
C {lab_pin.sym} 120 1140 0 1 {name=l21_b lab=VSS}
C {lab_pin.sym} 120 1170 0 1 {name=l21_s lab=VSS}
T {35 fF down in 0.2 ns, precharge waits} 40 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1140 0 0 {name=M22 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1140 0 0 {name=l22_g lab=wl_b}
C {lab_pin.sym} 580 1110 0 1 {name=l22_t lab=VDD}
C {lab_pin.sym} 580 1140 0 1 {name=l22_b lab=VDD}
C {lab_pin.sym} 580 1170 0 1 {name=l22_s lab=WL}
T {17 fF + 16 access gates to 50% in 0.3 ns} 500 1195 0 0 0.2 0.2 {}
