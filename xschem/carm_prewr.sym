v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 97.5 -82.5 102.5 -77.5 {name=BL dir=inout}
L 7 80 -80 100 -80 {}
T {BL} 75 -87 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=BLB dir=inout}
L 7 80 -60 100 -60 {}
T {BLB} 75 -67 0 1 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=D dir=in}
L 7 -100 -80 -80 -80 {}
T {D} -75 -87 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=M dir=in}
L 7 -100 -60 -80 -60 {}
T {M} -75 -67 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WBACK dir=in}
L 7 -100 -40 -80 -40 {}
T {WBACK} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PCH_B dir=in}
L 7 -100 -20 -80 -20 {}
T {PCH_B} -75 -27 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=GND_BL dir=in}
L 7 -100 0 -80 0 {}
T {GND_BL} -75 -7 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SEN dir=in}
L 7 -100 20 -80 20 {}
T {SEN} -75 13 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WDE dir=in}
L 7 -100 40 -80 40 {}
T {WDE} -75 33 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SELWB dir=in}
L 7 -100 60 -80 60 {}
T {SELWB} -75 53 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=INLAT dir=in}
L 7 -100 80 -80 80 {}
T {INLAT} -75 73 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VDD dir=inout}
L 7 80 -40 100 -40 {}
T {VDD} 75 -47 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VSS dir=inout}
L 7 80 -20 100 -20 {}
T {VSS} 75 -27 0 1 0.2 0.2 {}
T {@symname} -80 -130 0 0 0.3 0.3 {}
T {@name} -80 105 0 0 0.2 0.2 {}
