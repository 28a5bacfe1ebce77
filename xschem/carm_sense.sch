v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PREAMPLIFIERS} 140 -500 0 0 0.4 0.4 {}
T {LATCH} 2540 -500 0 0 0.4 0.4 {}
T {RESET NAND} 3300 -500 0 0 0.4 0.4 {}
T {SET NAND} 40 590 0 0 0.4 0.4 {}
T {HOLD LATCH} 1200 590 0 0 0.4 0.4 {}
T {Q AND WBACK DRIVERS} 2880 590 0 0 0.4 0.4 {}
T {input: 0.3 um2 of gate for a low offset} 150 -45 0 1 0.2 0.2 {}
T {input, matched to M1} 490 -50 0 0 0.2 0.2 {}
T {mirror diode: L 0.15 keeps its |Vgs| well inside 1.62 V at sf_cold} 190 -305 0 1 0.2 0.2 {}
T {mirror output, matched to M3} 450 -305 0 0 0.2 0.2 {}
T {tail: L 2 gives the preamplifier its current at ss and 85 C; the gate is tied high to keep SAE light} 330 115 0 0 0.2 0.2 {}
T {latch foot: twice a pull-down, so the foot does not slow regeneration} 2690 90 0 1 0.2 0.2 {}
T {latch pull-down on the preamp output itself, so no kickback} 2590 -25 0 1 0.2 0.2 {}
T {latch pull-down, matched to M7} 3070 -60 0 0 0.2 0.2 {}
T {latch pull-up} 2590 -185 0 1 0.2 0.2 {}
T {latch pull-up, matched to M9} 2890 -185 0 0 0.2 0.2 {}
T {latch head, as the foot} 2750 -305 0 0 0.2 0.2 {}
T {strobe inverter: drives the head only} 1210 230 0 0 0.2 0.2 {}
T {strobe inverter: minimum} 1210 370 0 0 0.2 0.2 {}
T {set gate: minimum, a light load on the latch output} 150 775 0 0 0.2 0.2 {}
T {set gate: releases set_b as soon as STROBE falls} 670 790 0 1 0.2 0.2 {}
T {set gate stack: twice minimum for two in series} 150 955 0 0 0.2 0.2 {}
T {hold latch: 0.84 so a set pulse flips it within the strobe} 1240 720 0 1 0.2 0.2 {}
T {hold latch feedback, as M17} 1750 775 0 1 0.2 0.2 {}
T {hold latch pull-down: two in series to match one pull-up} 1300 955 0 0 0.2 0.2 {}
T {as M19} 1280 1095 0 1 0.2 0.2 {}
T {hold latch reset side, as M17} 2470 775 0 1 0.2 0.2 {}
T {hold latch feedback, as M17} 2050 775 0 0 0.2 0.2 {}
T {as M19} 2470 955 0 1 0.2 0.2 {}
T {as M19} 2490 1095 0 0 0.2 0.2 {}
T {Q driver: 10 fF pin load} 2990 775 0 0 0.2 0.2 {}
T {Q driver: 10 fF pin load} 2990 880 0 0 0.2 0.2 {}
T {write-back driver: 3 fF data select} 3250 775 0 0 0.2 0.2 {}
T {write-back driver: 3 fF data select} 3250 880 0 0 0.2 0.2 {}
T {input of the mirror image, as M1} 1970 -60 0 0 0.2 0.2 {}
T {input, matched to M29} 1430 -50 0 1 0.2 0.2 {}
T {mirror diode, as M3} 1730 -305 0 0 0.2 0.2 {}
T {mirror output, as M4} 1470 -305 0 1 0.2 0.2 {}
T {tail, as M5} 1590 115 0 1 0.2 0.2 {}
T {holds out high while idle: minimum} 830 -290 0 1 0.2 0.2 {}
T {holds outb high while idle: minimum} 1090 -305 0 0 0.2 0.2 {}
T {set gate stack, as M16} 150 1020 0 0 0.2 0.2 {}
T {reset gate, as M14} 3370 -360 0 1 0.2 0.2 {}
T {reset gate, as M15} 3690 -330 0 0 0.2 0.2 {}
T {reset gate stack, as M16} 3430 -25 0 0 0.2 0.2 {}
T {reset gate stack, as M16} 3430 40 0 0 0.2 0.2 {}
T {turns both preamps off at the strobe, so the latch regenerates alone} 950 255 0 1 0.2 0.2 {}
T {preamp enable, in series with M41} 950 320 0 1 0.2 0.2 {}
N 60 -420 130 -420 {lab=VDD}
N 130 -420 200 -420 {lab=VDD}
N 200 -420 440 -420 {lab=VDD}
N 440 -420 510 -420 {lab=VDD}
N 510 -420 770 -420 {lab=VDD}
N 770 -420 840 -420 {lab=VDD}
N 840 -420 1080 -420 {lab=VDD}
N 1080 -420 1150 -420 {lab=VDD}
N 1150 -420 1410 -420 {lab=VDD}
N 1410 -420 1480 -420 {lab=VDD}
N 1480 -420 1720 -420 {lab=VDD}
N 1720 -420 1790 -420 {lab=VDD}
N 1790 -420 2740 -420 {lab=VDD}
N 2740 -420 2810 -420 {lab=VDD}
N 2810 -420 3420 -420 {lab=VDD}
N 3420 -420 3490 -420 {lab=VDD}
N 3490 -420 3640 -420 {lab=VDD}
N 60 460 840 460 {lab=VSS}
N 840 460 960 460 {lab=VSS}
N 960 460 1100 460 {lab=VSS}
N 1100 460 1160 460 {lab=VSS}
N 1160 460 2740 460 {lab=VSS}
N 2740 460 2840 460 {lab=VSS}
N 200 -420 200 -370 {lab=VDD}
N 440 -420 440 -370 {lab=VDD}
N 130 -340 200 -340 {lab=VDD}
N 130 -420 130 -340 {lab=VDD}
N 440 -340 510 -340 {lab=VDD}
N 510 -420 510 -340 {lab=VDD}
N 240 -340 320 -340 {lab=mirror_one}
N 320 -340 400 -340 {lab=mirror_one}
N 320 -340 320 -280 {lab=mirror_one}
N 200 -280 320 -280 {lab=mirror_one}
N 200 -310 200 -280 {lab=mirror_one}
N 200 -280 200 -200 {lab=mirror_one}
N 200 -200 200 -90 {lab=mirror_one}
N 440 -310 440 -250 {lab=out}
N 440 -250 440 -120 {lab=out}
N 440 -120 440 -90 {lab=out}
N 100 -60 160 -60 {lab=BL}
N 480 -60 520 -60 {lab=BLB}
N 200 -60 320 -60 {lab=VSS}
N 320 -60 440 -60 {lab=VSS}
N 200 -30 200 0 {lab=tail_one}
N 200 0 260 0 {lab=tail_one}
N 260 0 320 0 {lab=tail_one}
N 320 0 440 0 {lab=tail_one}
N 440 -30 440 0 {lab=tail_one}
N 320 0 320 50 {lab=tail_one}
N 240 80 280 80 {lab=VDD}
N 320 80 430 80 {lab=VSS}
N 1480 -420 1480 -370 {lab=VDD}
N 1720 -420 1720 -370 {lab=VDD}
N 1410 -340 1480 -340 {lab=VDD}
N 1410 -420 1410 -340 {lab=VDD}
N 1720 -340 1790 -340 {lab=VDD}
N 1790 -420 1790 -340 {lab=VDD}
N 1520 -340 1600 -340 {lab=mirror_zero}
N 1600 -340 1680 -340 {lab=mirror_zero}
N 1600 -340 1600 -280 {lab=mirror_zero}
N 1600 -280 1720 -280 {lab=mirror_zero}
N 1720 -310 1720 -280 {lab=mirror_zero}
N 1720 -280 1720 -200 {lab=mirror_zero}
N 1720 -200 1720 -90 {lab=mirror_zero}
N 1480 -310 1480 -250 {lab=outb}
N 1480 -250 1480 -150 {lab=outb}
N 1480 -150 1480 -90 {lab=outb}
N 1400 -60 1440 -60 {lab=BL}
N 1760 -60 1840 -60 {lab=BLB}
N 1480 -60 1600 -60 {lab=VSS}
N 1600 -60 1720 -60 {lab=VSS}
N 1480 -30 1480 0 {lab=tail_zero}
N 1480 0 1600 0 {lab=tail_zero}
N 1600 0 1660 0 {lab=tail_zero}
N 1660 0 1720 0 {lab=tail_zero}
N 1720 -30 1720 0 {lab=tail_zero}
N 1600 0 1600 50 {lab=tail_zero}
N 1640 80 1680 80 {lab=VDD}
N 1490 80 1600 80 {lab=VSS}
N 840 -420 840 -370 {lab=VDD}
N 1080 -420 1080 -370 {lab=VDD}
N 770 -340 840 -340 {lab=VDD}
N 770 -420 770 -340 {lab=VDD}
N 1080 -340 1150 -340 {lab=VDD}
N 1150 -420 1150 -340 {lab=VDD}
N 880 -340 960 -340 {lab=SAE}
N 960 -340 1040 -340 {lab=SAE}
N 960 -380 960 -340 {lab=SAE}
N 920 -380 960 -380 {lab=SAE}
N 840 -310 840 -250 {lab=out}
N 440 -250 840 -250 {lab=out}
N 1080 -310 1080 -250 {lab=outb}
N 1080 -250 1480 -250 {lab=outb}
N 320 110 320 150 {lab=tail_enable}
N 320 150 760 150 {lab=tail_enable}
N 760 150 960 150 {lab=tail_enable}
N 960 150 1600 150 {lab=tail_enable}
N 1600 110 1600 150 {lab=tail_enable}
N 960 150 960 190 {lab=tail_enable}
N 960 250 960 290 {lab=tail_switch}
N 960 290 960 330 {lab=tail_switch}
N 960 390 960 460 {lab=VSS}
N 860 220 960 220 {lab=VSS}
N 840 360 960 360 {lab=VSS}
N 840 360 840 460 {lab=VSS}
N 1000 360 1040 360 {lab=SAE}
N 1160 170 1160 190 {lab=VDD}
N 1100 220 1160 220 {lab=VDD}
N 1100 170 1100 220 {lab=VDD}
N 1100 170 1160 170 {lab=VDD}
N 1200 220 1240 220 {lab=STROBE}
N 1200 360 1240 360 {lab=STROBE}
N 1160 390 1160 460 {lab=VSS}
N 1100 360 1160 360 {lab=VSS}
N 1100 360 1100 460 {lab=VSS}
N 1160 250 1160 290 {lab=strobe_b}
N 1160 290 1160 330 {lab=strobe_b}
N 1040 290 1160 290 {lab=strobe_b}
N 1040 220 1040 290 {lab=strobe_b}
N 1000 220 1040 220 {lab=strobe_b}
N 1160 290 1960 290 {lab=strobe_b}
N 1960 -380 1960 200 {lab=strobe_b}
N 1960 200 1960 290 {lab=strobe_b}
N 1960 -380 2680 -380 {lab=strobe_b}
N 2680 -380 2680 -340 {lab=strobe_b}
N 2740 -420 2740 -370 {lab=VDD}
N 2740 -340 2810 -340 {lab=VDD}
N 2810 -420 2810 -340 {lab=VDD}
N 2680 -340 2700 -340 {lab=strobe_b}
N 2740 -310 2740 -280 {lab=head}
N 2600 -280 2600 -250 {lab=head}
N 2600 -280 2660 -280 {lab=head}
N 2660 -280 2740 -280 {lab=head}
N 2740 -280 2880 -280 {lab=head}
N 2880 -280 2880 -250 {lab=head}
N 2520 -220 2600 -220 {lab=VDD}
N 2880 -220 2990 -220 {lab=VDD}
N 2600 -190 2600 -120 {lab=out}
N 2600 -120 2600 -90 {lab=out}
N 2880 -190 2880 -150 {lab=outb}
N 2880 -150 2880 -90 {lab=outb}
N 2640 -220 2700 -220 {lab=outb}
N 2700 -220 2700 -150 {lab=outb}
N 2700 -150 2700 -60 {lab=outb}
N 2640 -60 2700 -60 {lab=outb}
N 2780 -220 2840 -220 {lab=out}
N 2780 -220 2780 -120 {lab=out}
N 2780 -120 2780 -60 {lab=out}
N 2780 -60 2840 -60 {lab=out}
N 2520 -60 2600 -60 {lab=VSS}
N 2880 -60 2990 -60 {lab=VSS}
N 2600 -30 2600 0 {lab=foot}
N 2600 0 2660 0 {lab=foot}
N 2660 0 2740 0 {lab=foot}
N 2740 0 2880 0 {lab=foot}
N 2880 -30 2880 0 {lab=foot}
N 2740 0 2740 50 {lab=foot}
N 2660 80 2700 80 {lab=STROBE}
N 2740 110 2740 460 {lab=VSS}
N 2740 80 2840 80 {lab=VSS}
N 2840 80 2840 460 {lab=VSS}
N 440 -120 800 -120 {lab=out}
N 800 -120 2600 -120 {lab=out}
N 2600 -120 2780 -120 {lab=out}
N 2780 -120 3060 -120 {lab=out}
N 3060 -120 3060 520 {lab=out}
N 1480 -150 1900 -150 {lab=outb}
N 1900 -150 2700 -150 {lab=outb}
N 2700 -150 2880 -150 {lab=outb}
N 2880 -150 3340 -150 {lab=outb}
N 3300 460 3420 460 {lab=VSS}
N 3420 460 3520 460 {lab=VSS}
N 3420 -420 3420 -370 {lab=VDD}
N 3640 -420 3640 -370 {lab=VDD}
N 3420 -340 3490 -340 {lab=VDD}
N 3490 -340 3640 -340 {lab=VDD}
N 3490 -420 3490 -340 {lab=VDD}
N 3340 -340 3380 -340 {lab=outb}
N 3340 -340 3340 -150 {lab=outb}
N 3340 -150 3340 -60 {lab=outb}
N 3340 -60 3380 -60 {lab=outb}
N 3680 -340 3720 -340 {lab=STROBE}
N 3420 -310 3420 -200 {lab=reset_b}
N 3420 -200 3640 -200 {lab=reset_b}
N 3640 -310 3640 -200 {lab=reset_b}
N 3420 -200 3420 -90 {lab=reset_b}
N 3640 -200 3720 -200 {lab=reset_b}
N 3720 -200 3780 -200 {lab=reset_b}
N 3780 -200 3780 560 {lab=reset_b}
N 3420 -30 3420 20 {lab=reset_mid}
N 3420 20 3420 50 {lab=reset_mid}
N 3420 -60 3530 -60 {lab=VSS}
N 3340 80 3380 80 {lab=STROBE}
N 3420 110 3420 460 {lab=VSS}
N 3420 80 3520 80 {lab=VSS}
N 3520 80 3520 460 {lab=VSS}
N 20 520 3060 520 {lab=out}
N 20 520 20 830 {lab=out}
N 20 830 60 830 {lab=out}
N 2560 560 3780 560 {lab=reset_b}
N 2560 560 2560 740 {lab=reset_b}
N 100 660 140 660 {lab=VDD}
N 140 660 210 660 {lab=VDD}
N 210 660 610 660 {lab=VDD}
N 610 660 680 660 {lab=VDD}
N 680 660 1290 660 {lab=VDD}
N 1290 660 1400 660 {lab=VDD}
N 1400 660 1760 660 {lab=VDD}
N 1760 660 2040 660 {lab=VDD}
N 2040 660 2360 660 {lab=VDD}
N 2360 660 2480 660 {lab=VDD}
N 2480 660 2980 660 {lab=VDD}
N 2980 660 3050 660 {lab=VDD}
N 3050 660 3240 660 {lab=VDD}
N 3240 660 3310 660 {lab=VDD}
N 0 1180 140 1180 {lab=VSS}
N 140 1180 240 1180 {lab=VSS}
N 240 1180 1190 1180 {lab=VSS}
N 1190 1180 1290 1180 {lab=VSS}
N 1290 1180 2480 1180 {lab=VSS}
N 2480 1180 2580 1180 {lab=VSS}
N 2580 1180 2980 1180 {lab=VSS}
N 2980 1180 3080 1180 {lab=VSS}
N 3080 1180 3240 1180 {lab=VSS}
N 3240 1180 3340 1180 {lab=VSS}
N 140 660 140 710 {lab=VDD}
N 680 660 680 710 {lab=VDD}
N 140 740 210 740 {lab=VDD}
N 210 660 210 740 {lab=VDD}
N 610 740 680 740 {lab=VDD}
N 610 660 610 740 {lab=VDD}
N 60 740 100 740 {lab=out}
N 60 740 60 830 {lab=out}
N 60 830 60 920 {lab=out}
N 60 920 100 920 {lab=out}
N 720 740 760 740 {lab=STROBE}
N 140 770 140 820 {lab=set_b}
N 140 820 680 820 {lab=set_b}
N 680 770 680 820 {lab=set_b}
N 140 820 140 890 {lab=set_b}
N 140 950 140 990 {lab=set_mid}
N 140 990 140 1030 {lab=set_mid}
N 140 920 250 920 {lab=VSS}
N 0 1060 100 1060 {lab=STROBE}
N 140 1090 140 1180 {lab=VSS}
N 140 1060 240 1060 {lab=VSS}
N 240 1060 240 1180 {lab=VSS}
N 680 820 860 820 {lab=set_b}
N 860 820 1210 820 {lab=set_b}
N 1290 660 1290 710 {lab=VDD}
N 1760 660 1760 710 {lab=VDD}
N 2480 660 2480 710 {lab=VDD}
N 2040 660 2040 710 {lab=VDD}
N 1290 740 1400 740 {lab=VDD}
N 1400 740 1760 740 {lab=VDD}
N 1400 660 1400 740 {lab=VDD}
N 2040 740 2360 740 {lab=VDD}
N 2360 740 2480 740 {lab=VDD}
N 2360 660 2360 740 {lab=VDD}
N 1210 740 1250 740 {lab=set_b}
N 1210 740 1210 820 {lab=set_b}
N 1210 820 1210 920 {lab=set_b}
N 1210 920 1250 920 {lab=set_b}
N 2520 740 2560 740 {lab=reset_b}
N 2560 740 2560 920 {lab=reset_b}
N 2520 920 2560 920 {lab=reset_b}
N 1290 770 1290 800 {lab=held}
N 1290 800 1760 800 {lab=held}
N 1760 770 1760 800 {lab=held}
N 1290 800 1290 890 {lab=held}
N 1760 800 1900 800 {lab=held}
N 1900 800 1960 800 {lab=held}
N 2040 770 2040 840 {lab=held_b}
N 2040 840 2480 840 {lab=held_b}
N 2480 770 2480 840 {lab=held_b}
N 2480 840 2480 890 {lab=held_b}
N 1840 840 2020 840 {lab=held_b}
N 2020 840 2040 840 {lab=held_b}
N 1800 740 1840 740 {lab=held_b}
N 1840 740 1840 840 {lab=held_b}
N 1840 840 1840 1060 {lab=held_b}
N 1330 1060 1840 1060 {lab=held_b}
N 1960 740 2000 740 {lab=held}
N 1960 740 1960 800 {lab=held}
N 1960 800 1960 1060 {lab=held}
N 1960 1060 2440 1060 {lab=held}
N 1290 950 1290 990 {lab=set_stack}
N 1290 990 1290 1030 {lab=set_stack}
N 2480 950 2480 990 {lab=reset_stack}
N 2480 990 2480 1030 {lab=reset_stack}
N 1290 920 1400 920 {lab=VSS}
N 2370 920 2480 920 {lab=VSS}
N 1190 1060 1290 1060 {lab=VSS}
N 1190 1060 1190 1180 {lab=VSS}
N 2480 1060 2580 1060 {lab=VSS}
N 2580 1060 2580 1180 {lab=VSS}
N 1290 1090 1290 1180 {lab=VSS}
N 2480 1090 2480 1180 {lab=VSS}
N 2480 840 2900 840 {lab=held_b}
N 2900 840 3160 840 {lab=held_b}
N 2900 740 2940 740 {lab=held_b}
N 2900 740 2900 840 {lab=held_b}
N 2900 840 2900 920 {lab=held_b}
N 2900 920 2940 920 {lab=held_b}
N 3160 740 3200 740 {lab=held_b}
N 3160 740 3160 840 {lab=held_b}
N 3160 840 3160 920 {lab=held_b}
N 3160 920 3200 920 {lab=held_b}
N 2980 660 2980 710 {lab=VDD}
N 2980 740 3050 740 {lab=VDD}
N 3050 660 3050 740 {lab=VDD}
N 3240 660 3240 710 {lab=VDD}
N 3240 740 3310 740 {lab=VDD}
N 3310 660 3310 740 {lab=VDD}
N 2980 950 2980 1180 {lab=VSS}
N 2980 920 3080 920 {lab=VSS}
N 3080 920 3080 1180 {lab=VSS}
N 3240 950 3240 1180 {lab=VSS}
N 3240 920 3340 920 {lab=VSS}
N 3340 920 3340 1180 {lab=VSS}
N 2980 770 2980 860 {lab=Q}
N 2980 860 2980 890 {lab=Q}
N 2980 860 3080 860 {lab=Q}
N 3240 770 3240 860 {lab=WBACK}
N 3240 860 3240 890 {lab=WBACK}
N 3240 860 3420 860 {lab=WBACK}
C {ipin.sym} 100 -60 0 0 {name=p1 lab=BL}
C {ipin.sym} 1840 -60 0 1 {name=p2 lab=BLB}
C {ipin.sym} 920 -380 0 0 {name=p3 lab=SAE}
C {ipin.sym} 0 1060 0 0 {name=p4 lab=STROBE}
C {opin.sym} 3080 860 0 0 {name=p5 lab=Q}
C {opin.sym} 3420 860 0 0 {name=p6 lab=WBACK}
C {iopin.sym} 60 -420 0 1 {name=p7 lab=VDD}
C {iopin.sym} 0 1180 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 180 -60 0 0 {name=M1 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -60 0 1 {name=M2 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 -340 0 1 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -340 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M5 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 80 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -60 0 1 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -60 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -220 0 1 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -220 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -340 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 220 0 1 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 360 0 1 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 740 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 740 0 1 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 920 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1270 740 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 740 0 1 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1270 920 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1310 1060 0 1 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 740 0 1 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 740 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 920 0 1 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 1060 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2960 740 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 920 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3220 740 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3220 920 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -60 0 1 {name=M29 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -60 0 0 {name=M30 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -340 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -340 0 1 {name=M32 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 80 0 1 {name=M33 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -340 0 1 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -340 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 1060 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -340 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -340 0 1 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -60 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 80 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 220 0 1 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 360 0 1 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 460 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} 200 -200 0 0 {name=l2 lab=mirror_one}
C {lab_pin.sym} 520 -60 2 0 {name=l3 lab=BLB}
C {lab_pin.sym} 320 -60 0 0 {name=l4 lab=VSS}
C {lab_wire.sym} 260 0 0 0 {name=l5 lab=tail_one}
C {lab_pin.sym} 240 80 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 430 80 2 0 {name=l7 lab=VSS}
C {lab_wire.sym} 1720 -200 0 1 {name=l8 lab=mirror_zero}
C {lab_pin.sym} 1400 -60 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 1600 -60 0 0 {name=l10 lab=VSS}
C {lab_wire.sym} 1660 0 0 1 {name=l11 lab=tail_zero}
C {lab_pin.sym} 1680 80 2 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1490 80 0 0 {name=l13 lab=VSS}
C {lab_wire.sym} 760 150 0 0 {name=l14 lab=tail_enable}
C {lab_wire.sym} 960 290 0 0 {name=l15 lab=tail_switch}
C {lab_pin.sym} 860 220 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1040 360 2 0 {name=l17 lab=SAE}
C {lab_pin.sym} 1100 170 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1240 220 2 0 {name=l19 lab=STROBE}
C {lab_pin.sym} 1240 360 2 0 {name=l20 lab=STROBE}
C {lab_wire.sym} 1960 200 3 0 {name=l21 lab=strobe_b}
C {lab_wire.sym} 2660 -280 0 0 {name=l22 lab=head}
C {lab_pin.sym} 2520 -220 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 2990 -220 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 2520 -60 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 2990 -60 2 0 {name=l26 lab=VSS}
C {lab_wire.sym} 2660 0 0 0 {name=l27 lab=foot}
C {lab_pin.sym} 2660 80 0 0 {name=l28 lab=STROBE}
C {lab_wire.sym} 800 -120 0 0 {name=l29 lab=out}
C {lab_wire.sym} 1900 -150 0 0 {name=l30 lab=outb}
C {lab_pin.sym} 3300 460 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 3720 -340 2 0 {name=l32 lab=STROBE}
C {lab_wire.sym} 3720 -200 0 0 {name=l33 lab=reset_b}
C {lab_wire.sym} 3420 20 0 1 {name=l34 lab=reset_mid}
C {lab_pin.sym} 3530 -60 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 3340 80 0 0 {name=l36 lab=STROBE}
C {lab_pin.sym} 100 660 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 760 740 2 0 {name=l38 lab=STROBE}
C {lab_wire.sym} 140 990 0 1 {name=l39 lab=set_mid}
C {lab_pin.sym} 250 920 2 0 {name=l40 lab=VSS}
C {lab_wire.sym} 860 820 0 0 {name=l41 lab=set_b}
C {lab_wire.sym} 1900 800 0 0 {name=l42 lab=held}
C {lab_wire.sym} 2020 840 0 0 {name=l43 lab=held_b}
C {lab_wire.sym} 1290 990 0 1 {name=l44 lab=set_stack}
C {lab_wire.sym} 2480 990 0 1 {name=l45 lab=reset_stack}
C {lab_pin.sym} 1400 920 2 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2370 920 0 0 {name=l47 lab=VSS}
