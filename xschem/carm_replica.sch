v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=RWLEN}
C {ipin.sym} -500 0 0 0 {name=p9 lab=DW}
C {ipin.sym} -300 30 0 0 {name=p2 lab=RPCH_B}
C {opin.sym} -300 60 0 0 {name=p3 lab=RWL_LOW}
C {opin.sym} -300 90 0 0 {name=p4 lab=RBL_READY}
C {opin.sym} -300 120 0 0 {name=p5 lab=RWL}
C {opin.sym} -300 150 0 0 {name=p6 lab=RBL}
C {iopin.sym} -300 180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 210 0 0 {name=p8 lab=VSS}
T {REPLICA WORD LINE} 560 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l1 lab=rwl_p}
C {lab_pin.sym} 580 0 0 0 {name=l2 lab=RWLEN}
C {lab_pin.sym} 620 30 0 0 {name=l3 lab=rwl_n}
C {lab_pin.sym} 620 0 0 0 {name=l4 lab=VDD}
T {WLEN half of the NOR: as the row gate} 720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 90 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {DW half of the NOR in series: as the row gate, so RWL falls after the later of WLEN and DW} 720 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 60 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 580 90 0 0 {name=l6 lab=DW}
C {lab_pin.sym} 620 120 0 0 {name=l7 lab=rwl_p}
C {lab_pin.sym} 620 90 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2-stack as the row gate} 720 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 150 0 0 {name=l9 lab=rwl_n}
C {lab_pin.sym} 580 180 0 0 {name=l10 lab=RWLEN}
C {lab_pin.sym} 620 210 0 0 {name=l11 lab=rwl_n_n}
C {lab_pin.sym} 620 180 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 270 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2-stack as the row gate} 720 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 240 0 0 {name=l13 lab=rwl_n_n}
C {lab_pin.sym} 580 270 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 620 300 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 270 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 360 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 360 0 0 {name=l18 lab=rwl_n}
C {lab_pin.sym} 620 390 0 0 {name=l19 lab=RWL}
C {lab_pin.sym} 620 360 0 0 {name=l20 lab=VDD}
T {same as the row driver} 720 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as the row driver} 720 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 420 0 0 {name=l21 lab=RWL}
C {lab_pin.sym} 580 450 0 0 {name=l22 lab=rwl_n}
C {lab_pin.sym} 620 480 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 450 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 580 540 0 0 {name=l26 lab=RWL}
C {lab_pin.sym} 620 570 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 540 0 0 {name=l28 lab=VSS}
T {access gates of the other cells} 720 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 630 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 600 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 580 630 0 0 {name=l30 lab=RWL}
C {lab_pin.sym} 620 660 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 630 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 690 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 580 720 0 0 {name=l34 lab=RWL}
C {lab_pin.sym} 620 750 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 720 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 810 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 780 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 580 810 0 0 {name=l38 lab=RWL}
C {lab_pin.sym} 620 840 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 810 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 580 900 0 0 {name=l42 lab=RWL}
C {lab_pin.sym} 620 930 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 900 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 990 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 960 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 580 990 0 0 {name=l46 lab=RWL}
C {lab_pin.sym} 620 1020 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 990 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1080 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 1070 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1050 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 580 1080 0 0 {name=l50 lab=RWL}
C {lab_pin.sym} 620 1110 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 620 1080 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1170 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1140 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 580 1170 0 0 {name=l54 lab=RWL}
C {lab_pin.sym} 620 1200 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 1170 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1260 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1230 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 580 1260 0 0 {name=l58 lab=RWL}
C {lab_pin.sym} 620 1290 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 1260 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1320 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 580 1350 0 0 {name=l62 lab=RWL}
C {lab_pin.sym} 620 1380 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 1350 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1410 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 580 1440 0 0 {name=l66 lab=RWL}
C {lab_pin.sym} 620 1470 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 620 1440 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1530 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1500 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 580 1530 0 0 {name=l70 lab=RWL}
C {lab_pin.sym} 620 1560 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 620 1530 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1620 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1590 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 580 1620 0 0 {name=l74 lab=RWL}
C {lab_pin.sym} 620 1650 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 1620 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1710 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M7} 720 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1680 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 580 1710 0 0 {name=l78 lab=RWL}
C {lab_pin.sym} 620 1740 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 620 1710 0 0 {name=l80 lab=VSS}
T {REPLICA BIT LINE} 1160 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l82 lab=RPCH_B}
C {lab_pin.sym} 1220 30 0 0 {name=l83 lab=RBL}
C {lab_pin.sym} 1220 0 0 0 {name=l84 lab=VDD}
T {precharge within P} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 90 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 60 0 0 {name=l85 lab=RBL}
C {lab_pin.sym} 1180 90 0 0 {name=l86 lab=RWL}
C {lab_pin.sym} 1220 120 0 0 {name=l87 lab=rq0}
C {lab_pin.sym} 1220 90 0 0 {name=l88 lab=VSS}
T {replica cell access, two cells in parallel} 1320 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=M23 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 150 0 0 {name=l89 lab=rq0}
C {lab_pin.sym} 1180 180 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1220 210 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 180 0 0 {name=l92 lab=VSS}
T {replica cell pull-down} 1320 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 270 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M22} 1320 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 240 0 0 {name=l93 lab=RBL}
C {lab_pin.sym} 1180 270 0 0 {name=l94 lab=RWL}
C {lab_pin.sym} 1220 300 0 0 {name=l95 lab=rq1}
C {lab_pin.sym} 1220 270 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=M25 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l97 lab=rq1}
C {lab_pin.sym} 1180 360 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1220 390 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 360 0 0 {name=l100 lab=VSS}
T {replica cell pull-down} 1320 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l101 lab=RBL}
C {lab_pin.sym} 1180 450 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 450 0 0 {name=l104 lab=VSS}
T {junctions of the idle cells} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 510 0 0 {name=l105 lab=RBL}
C {lab_pin.sym} 1180 540 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1220 570 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 540 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 630 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 600 0 0 {name=l109 lab=RBL}
C {lab_pin.sym} 1180 630 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1220 660 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 630 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 690 0 0 {name=l113 lab=RBL}
C {lab_pin.sym} 1180 720 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1220 750 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 810 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 780 0 0 {name=l117 lab=RBL}
C {lab_pin.sym} 1180 810 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1220 840 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1220 810 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l121 lab=RBL}
C {lab_pin.sym} 1180 900 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1220 930 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 990 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 960 0 0 {name=l125 lab=RBL}
C {lab_pin.sym} 1180 990 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1220 1020 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 990 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1080 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 1070 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1050 0 0 {name=l129 lab=RBL}
C {lab_pin.sym} 1180 1080 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 1220 1110 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 1080 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1170 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1140 0 0 {name=l133 lab=RBL}
C {lab_pin.sym} 1180 1170 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 1170 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1260 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1230 0 0 {name=l137 lab=RBL}
C {lab_pin.sym} 1180 1260 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1220 1290 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1220 1260 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1350 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1320 0 0 {name=l141 lab=RBL}
C {lab_pin.sym} 1180 1350 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1220 1380 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1220 1350 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 1430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1410 0 0 {name=l145 lab=RBL}
C {lab_pin.sym} 1180 1440 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1220 1470 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1220 1440 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1530 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1500 0 0 {name=l149 lab=RBL}
C {lab_pin.sym} 1180 1530 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1220 1560 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 1530 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1620 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M26} 1320 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1590 0 0 {name=l153 lab=RBL}
C {lab_pin.sym} 1180 1620 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1220 1650 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1220 1620 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1710 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1680 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1180 1710 0 0 {name=l158 lab=RBL}
C {lab_pin.sym} 1220 1740 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1220 1710 0 0 {name=l160 lab=VSS}
T {XOR line-device gates} 1320 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1180 1800 0 0 {name=l162 lab=RBL}
C {lab_pin.sym} 1220 1830 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1890 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1860 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 1180 1890 0 0 {name=l166 lab=RBL}
C {lab_pin.sym} 1220 1920 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1220 1890 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1980 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 1970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1950 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1180 1980 0 0 {name=l170 lab=RBL}
C {lab_pin.sym} 1220 2010 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1220 1980 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2070 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2040 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1180 2070 0 0 {name=l174 lab=RBL}
C {lab_pin.sym} 1220 2100 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 2070 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2160 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2130 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1180 2160 0 0 {name=l178 lab=RBL}
C {lab_pin.sym} 1220 2190 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1220 2160 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2250 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2220 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1180 2250 0 0 {name=l182 lab=RBL}
C {lab_pin.sym} 1220 2280 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1220 2250 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2340 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2310 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1180 2340 0 0 {name=l186 lab=RBL}
C {lab_pin.sym} 1220 2370 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1220 2340 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2430 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 2420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2400 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 1180 2430 0 0 {name=l190 lab=RBL}
C {lab_pin.sym} 1220 2460 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1220 2430 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2520 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 2510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2490 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 1180 2520 0 0 {name=l194 lab=RBL}
C {lab_pin.sym} 1220 2550 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1220 2520 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2610 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 2600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2580 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1180 2610 0 0 {name=l198 lab=RBL}
C {lab_pin.sym} 1220 2640 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1220 2610 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 2690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2670 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 1180 2700 0 0 {name=l202 lab=RBL}
C {lab_pin.sym} 1220 2730 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1220 2700 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2790 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 2780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2760 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1180 2790 0 0 {name=l206 lab=RBL}
C {lab_pin.sym} 1220 2820 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1220 2790 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2880 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 2870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2850 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1180 2880 0 0 {name=l210 lab=RBL}
C {lab_pin.sym} 1220 2910 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1220 2880 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2970 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 2960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2940 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 1180 2970 0 0 {name=l214 lab=RBL}
C {lab_pin.sym} 1220 3000 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1220 2970 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3060 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M40} 1320 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3030 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 1180 3060 0 0 {name=l218 lab=RBL}
C {lab_pin.sym} 1220 3090 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 1220 3060 0 0 {name=l220 lab=VSS}
T {DETECTORS} 1760 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l222 lab=RWL}
C {lab_pin.sym} 1820 30 0 0 {name=l223 lab=rwl_low_n}
C {lab_pin.sym} 1820 0 0 0 {name=l224 lab=VDD}
T {low trip: strong pull-down} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 90 0 0 {name=M57 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down 2.4 times the PMOS: trips low} 1920 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 60 0 0 {name=l225 lab=rwl_low_n}
C {lab_pin.sym} 1780 90 0 0 {name=l226 lab=RWL}
C {lab_pin.sym} 1820 120 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 1820 90 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 180 0 0 {name=M58 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum buffer} 1920 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 150 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 1780 180 0 0 {name=l230 lab=rwl_low_n}
C {lab_pin.sym} 1820 210 0 0 {name=l231 lab=rwl_low_x}
C {lab_pin.sym} 1820 180 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 270 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum buffer} 1920 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 240 0 0 {name=l233 lab=rwl_low_x}
C {lab_pin.sym} 1780 270 0 0 {name=l234 lab=rwl_low_n}
C {lab_pin.sym} 1820 300 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 1820 270 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 360 0 0 {name=M60 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the P gate} 1920 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 330 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 1780 360 0 0 {name=l238 lab=rwl_low_x}
C {lab_pin.sym} 1820 390 0 0 {name=l239 lab=RWL_LOW}
C {lab_pin.sym} 1820 360 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the P gate} 1920 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 420 0 0 {name=l241 lab=RWL_LOW}
C {lab_pin.sym} 1780 450 0 0 {name=l242 lab=rwl_low_x}
C {lab_pin.sym} 1820 480 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 1820 450 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 540 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1780 540 0 0 {name=l246 lab=RBL}
C {lab_pin.sym} 1820 570 0 0 {name=l247 lab=rbl_n}
C {lab_pin.sym} 1820 540 0 0 {name=l248 lab=VDD}
T {trip near VDD/2} 1920 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 630 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M62} 1920 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 600 0 0 {name=l249 lab=rbl_n}
C {lab_pin.sym} 1780 630 0 0 {name=l250 lab=RBL}
C {lab_pin.sym} 1820 660 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 1820 630 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=M64 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum buffer} 1920 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 690 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 1780 720 0 0 {name=l254 lab=rbl_n}
C {lab_pin.sym} 1820 750 0 0 {name=l255 lab=rbl_x}
C {lab_pin.sym} 1820 720 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 810 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum buffer} 1920 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 780 0 0 {name=l257 lab=rbl_x}
C {lab_pin.sym} 1780 810 0 0 {name=l258 lab=rbl_n}
C {lab_pin.sym} 1820 840 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 1820 810 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=M66 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the strobe gate} 1920 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 870 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 1780 900 0 0 {name=l262 lab=rbl_x}
C {lab_pin.sym} 1820 930 0 0 {name=l263 lab=RBL_READY}
C {lab_pin.sym} 1820 900 0 0 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 990 0 0 {name=M67 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the strobe gate} 1920 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 960 0 0 {name=l265 lab=RBL_READY}
C {lab_pin.sym} 1780 990 0 0 {name=l266 lab=rbl_x}
C {lab_pin.sym} 1820 1020 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 1820 990 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 180 0 0 {name=M68 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {DW branch, as the WLEN branch} 1520 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 150 0 0 {name=l269 lab=rwl_n}
C {lab_pin.sym} 1380 180 0 0 {name=l270 lab=DW}
C {lab_pin.sym} 1420 210 0 0 {name=l271 lab=rwl_dw_n}
C {lab_pin.sym} 1420 180 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 270 0 0 {name=M69 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stands for the XSEL device of the row gate} 1520 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 240 0 0 {name=l273 lab=rwl_dw_n}
C {lab_pin.sym} 1380 270 0 0 {name=l274 lab=VDD}
C {lab_pin.sym} 1420 300 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 1420 270 0 0 {name=l276 lab=VSS}
