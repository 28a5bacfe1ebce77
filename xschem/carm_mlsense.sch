v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ML}
C {ipin.sym} -300 30 0 0 {name=p2 lab=PCHML_B}
C {ipin.sym} -300 60 0 0 {name=p3 lab=FLAGEN}
C {opin.sym} -300 90 0 0 {name=p4 lab=MATCH}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VSS}
T {PRECHARGE} 40 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l1_g lab=PCHML_B}
C {lab_pin.sym} 120 70 0 1 {name=l1_t lab=VDD}
C {lab_pin.sym} 120 100 0 1 {name=l1_b lab=VDD}
C {lab_pin.sym} 120 130 0 1 {name=l1_s lab=ML}
T {30 fF to 0.95 VDD in 1.5 ns at sf_cold} 40 155 0 0 0.2 0.2 {}
T {SENSE, FLAG LATCH, MATCH DRIVER} 40 230 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 360 0 0 {name=l2_g lab=FLAGEN}
C {lab_pin.sym} 120 330 0 1 {name=l2_t lab=flagen_b}
C {lab_pin.sym} 120 360 0 1 {name=l2_b lab=VSS}
C {lab_pin.sym} 120 390 0 1 {name=l2_s lab=VSS}
T {minimum: one latch clock} 40 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 360 0 0 {name=l3_g lab=FLAGEN}
C {lab_pin.sym} 580 330 0 1 {name=l3_t lab=VDD}
C {lab_pin.sym} 580 360 0 1 {name=l3_b lab=VDD}
C {lab_pin.sym} 580 390 0 1 {name=l3_s lab=flagen_b}
T {minimum: one latch clock} 500 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 360 0 0 {name=M4 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 360 0 0 {name=l4_g lab=ML}
C {lab_pin.sym} 1040 330 0 1 {name=l4_t lab=VDD}
C {lab_pin.sym} 1040 360 0 1 {name=l4_b lab=VDD}
C {lab_pin.sym} 1040 390 0 1 {name=l4_s lab=sense_p}
T {trip near VDD/2, flag up fast} 960 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 360 0 0 {name=M5 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 360 0 0 {name=l5_g lab=flagen_b}
C {lab_pin.sym} 1500 330 0 1 {name=l5_t lab=sense_p}
C {lab_pin.sym} 1500 360 0 1 {name=l5_b lab=VDD}
C {lab_pin.sym} 1500 390 0 1 {name=l5_s lab=flag}
T {trip near VDD/2, flag up fast} 1420 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 360 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 360 0 0 {name=l6_g lab=FLAGEN}
C {lab_pin.sym} 1960 330 0 1 {name=l6_t lab=flag}
C {lab_pin.sym} 1960 360 0 1 {name=l6_b lab=VSS}
C {lab_pin.sym} 1960 390 0 1 {name=l6_s lab=sense_n}
T {trip near VDD/2} 1880 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 360 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 360 0 0 {name=l7_g lab=ML}
C {lab_pin.sym} 2420 330 0 1 {name=l7_t lab=sense_n}
C {lab_pin.sym} 2420 360 0 1 {name=l7_b lab=VSS}
C {lab_pin.sym} 2420 390 0 1 {name=l7_s lab=VSS}
T {trip near VDD/2} 2340 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 620 0 0 {name=l8_g lab=flag}
C {lab_pin.sym} 120 590 0 1 {name=l8_t lab=MATCH}
C {lab_pin.sym} 120 620 0 1 {name=l8_b lab=VSS}
C {lab_pin.sym} 120 650 0 1 {name=l8_s lab=VSS}
T {MATCH down into 10 fF, miss path} 40 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 620 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 620 0 0 {name=l9_g lab=flag}
C {lab_pin.sym} 580 590 0 1 {name=l9_t lab=VDD}
C {lab_pin.sym} 580 620 0 1 {name=l9_b lab=VDD}
C {lab_pin.sym} 580 650 0 1 {name=l9_s lab=MATCH}
T {MATCH up into 10 fF in late P} 500 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 620 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 620 0 0 {name=l10_g lab=MATCH}
C {lab_pin.sym} 1040 590 0 1 {name=l10_t lab=VDD}
C {lab_pin.sym} 1040 620 0 1 {name=l10_b lab=VDD}
C {lab_pin.sym} 1040 650 0 1 {name=l10_s lab=flag_fp}
T {minimum: keeper} 960 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 620 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 620 0 0 {name=l11_g lab=FLAGEN}
C {lab_pin.sym} 1500 590 0 1 {name=l11_t lab=flag_fp}
C {lab_pin.sym} 1500 620 0 1 {name=l11_b lab=VDD}
C {lab_pin.sym} 1500 650 0 1 {name=l11_s lab=flag}
T {minimum: keeper} 1420 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 620 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 620 0 0 {name=l12_g lab=flagen_b}
C {lab_pin.sym} 1960 590 0 1 {name=l12_t lab=flag}
C {lab_pin.sym} 1960 620 0 1 {name=l12_b lab=VSS}
C {lab_pin.sym} 1960 650 0 1 {name=l12_s lab=flag_fn}
T {minimum: keeper} 1880 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 620 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 620 0 0 {name=l13_g lab=MATCH}
C {lab_pin.sym} 2420 590 0 1 {name=l13_t lab=flag_fn}
C {lab_pin.sym} 2420 620 0 1 {name=l13_b lab=VSS}
C {lab_pin.sym} 2420 650 0 1 {name=l13_s lab=VSS}
T {minimum: keeper} 2340 675 0 0 0.2 0.2 {}
