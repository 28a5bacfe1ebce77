v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRECHARGE} 40 -300 0 0 0.4 0.4 {}
T {SENSE, FLAG LATCH, MATCH DRIVER} 440 -300 0 0 0.4 0.4 {}
T {30 fF to 0.95 VDD in 1.5 ns at sf_cold} 70 -125 0 1 0.2 0.2 {}
T {minimum: one latch clock} 910 130 0 0 0.2 0.2 {}
T {minimum: one latch clock} 910 -105 0 0 0.2 0.2 {}
T {trip near VDD/2, flag up fast} 610 -130 0 0 0.2 0.2 {}
T {trip near VDD/2, flag up fast} 490 -15 0 1 0.2 0.2 {}
T {trip near VDD/2} 510 40 0 0 0.2 0.2 {}
T {trip near VDD/2} 510 205 0 0 0.2 0.2 {}
T {MATCH down into 10 fF, miss path} 1670 40 0 0 0.2 0.2 {}
T {MATCH up into 10 fF in late P} 1670 -15 0 0 0.2 0.2 {}
T {minimum: keeper} 1420 -140 0 0 0.2 0.2 {}
T {minimum: keeper} 1310 -15 0 0 0.2 0.2 {}
T {minimum: keeper} 1310 40 0 0 0.2 0.2 {}
T {minimum: keeper} 1420 170 0 0 0.2 0.2 {}
N -40 -220 120 -220 {lab=VDD}
N 120 -220 190 -220 {lab=VDD}
N 190 -220 500 -220 {lab=VDD}
N 500 -220 570 -220 {lab=VDD}
N 570 -220 900 -220 {lab=VDD}
N 900 -220 970 -220 {lab=VDD}
N 970 -220 1300 -220 {lab=VDD}
N 1300 -220 1400 -220 {lab=VDD}
N 1400 -220 1660 -220 {lab=VDD}
N 1660 -220 1730 -220 {lab=VDD}
N -40 250 500 250 {lab=VSS}
N 500 250 620 250 {lab=VSS}
N 620 250 900 250 {lab=VSS}
N 900 250 1000 250 {lab=VSS}
N 1000 250 1300 250 {lab=VSS}
N 1300 250 1400 250 {lab=VSS}
N 1400 250 1660 250 {lab=VSS}
N 1660 250 1760 250 {lab=VSS}
N -40 -140 80 -140 {lab=PCHML_B}
N -40 15 120 15 {lab=ML}
N 120 15 300 15 {lab=ML}
N -40 80 460 80 {lab=FLAGEN}
N 120 -220 120 -170 {lab=VDD}
N 120 -140 190 -140 {lab=VDD}
N 190 -220 190 -140 {lab=VDD}
N 120 -110 120 15 {lab=ML}
N 300 -140 460 -140 {lab=ML}
N 300 -140 300 15 {lab=ML}
N 300 15 300 170 {lab=ML}
N 300 170 460 170 {lab=ML}
N 500 -220 500 -170 {lab=VDD}
N 500 -140 570 -140 {lab=VDD}
N 570 -220 570 -140 {lab=VDD}
N 500 -110 500 -95 {lab=sense_p}
N 500 -95 500 -80 {lab=sense_p}
N 380 -50 500 -50 {lab=VDD}
N 500 -20 500 15 {lab=flag}
N 500 15 500 50 {lab=flag}
N 500 110 500 125 {lab=sense_n}
N 500 125 500 140 {lab=sense_n}
N 500 80 620 80 {lab=VSS}
N 620 80 620 170 {lab=VSS}
N 620 170 620 250 {lab=VSS}
N 500 170 620 170 {lab=VSS}
N 500 200 500 250 {lab=VSS}
N 900 -220 900 -170 {lab=VDD}
N 900 -140 970 -140 {lab=VDD}
N 970 -220 970 -140 {lab=VDD}
N 820 -140 860 -140 {lab=FLAGEN}
N 820 170 860 170 {lab=FLAGEN}
N 900 200 900 250 {lab=VSS}
N 900 170 1000 170 {lab=VSS}
N 1000 170 1000 250 {lab=VSS}
N 900 -110 900 -50 {lab=flagen_b}
N 900 -50 900 80 {lab=flagen_b}
N 900 80 900 140 {lab=flagen_b}
N 540 -50 900 -50 {lab=flagen_b}
N 900 80 1120 80 {lab=flagen_b}
N 1120 80 1260 80 {lab=flagen_b}
N 500 15 700 15 {lab=flag}
N 700 15 1300 15 {lab=flag}
N 1300 15 1580 15 {lab=flag}
N 1300 -220 1300 -170 {lab=VDD}
N 1220 -140 1260 -140 {lab=MATCH}
N 1300 -110 1300 -95 {lab=flag_fp}
N 1300 -95 1300 -80 {lab=flag_fp}
N 1220 -50 1260 -50 {lab=FLAGEN}
N 1300 -20 1300 15 {lab=flag}
N 1300 15 1300 50 {lab=flag}
N 1300 110 1300 125 {lab=flag_fn}
N 1300 125 1300 140 {lab=flag_fn}
N 1220 170 1260 170 {lab=MATCH}
N 1300 200 1300 250 {lab=VSS}
N 1300 -50 1400 -50 {lab=VDD}
N 1400 -140 1400 -50 {lab=VDD}
N 1400 -220 1400 -140 {lab=VDD}
N 1300 -140 1400 -140 {lab=VDD}
N 1300 80 1400 80 {lab=VSS}
N 1400 80 1400 170 {lab=VSS}
N 1400 170 1400 250 {lab=VSS}
N 1300 170 1400 170 {lab=VSS}
N 1580 -50 1620 -50 {lab=flag}
N 1580 -50 1580 15 {lab=flag}
N 1580 15 1580 80 {lab=flag}
N 1580 80 1620 80 {lab=flag}
N 1660 -220 1660 -80 {lab=VDD}
N 1660 -50 1730 -50 {lab=VDD}
N 1730 -220 1730 -50 {lab=VDD}
N 1660 110 1660 250 {lab=VSS}
N 1660 80 1760 80 {lab=VSS}
N 1760 80 1760 250 {lab=VSS}
N 1660 -20 1660 15 {lab=MATCH}
N 1660 15 1660 50 {lab=MATCH}
N 1660 15 1840 15 {lab=MATCH}
C {iopin.sym} -40 15 0 1 {name=p1 lab=ML}
C {ipin.sym} -40 -140 0 0 {name=p2 lab=PCHML_B}
C {ipin.sym} -40 80 0 0 {name=p3 lab=FLAGEN}
C {opin.sym} 1840 15 0 0 {name=p4 lab=MATCH}
C {iopin.sym} -40 -220 0 1 {name=p5 lab=VDD}
C {iopin.sym} -40 250 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -140 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 170 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -140 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -140 0 0 {name=M4 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -50 0 1 {name=M5 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 80 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 170 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 80 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -50 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -140 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -50 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 80 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 170 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 500 -95 0 0 {name=l1 lab=sense_p}
C {lab_pin.sym} 380 -50 0 0 {name=l2 lab=VDD}
C {lab_wire.sym} 500 125 0 0 {name=l3 lab=sense_n}
C {lab_pin.sym} 820 -140 0 0 {name=l4 lab=FLAGEN}
C {lab_pin.sym} 820 170 0 0 {name=l5 lab=FLAGEN}
C {lab_wire.sym} 1120 80 0 0 {name=l6 lab=flagen_b}
C {lab_wire.sym} 700 15 0 0 {name=l7 lab=flag}
C {lab_pin.sym} 1220 -140 0 0 {name=l8 lab=MATCH}
C {lab_wire.sym} 1300 -95 0 0 {name=l9 lab=flag_fp}
C {lab_pin.sym} 1220 -50 0 0 {name=l10 lab=FLAGEN}
C {lab_wire.sym} 1300 125 0 0 {name=l11 lab=flag_fn}
C {lab_pin.sym} 1220 170 0 0 {name=l12 lab=MATCH}
