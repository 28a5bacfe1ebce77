v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=BL dir=in}
L 4 -100 0 -80 0 {}
T {BL} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BLB dir=in}
L 4 -100 20 -80 20 {}
T {BLB} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SAE dir=in}
L 4 -100 40 -80 40 {}
T {SAE} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=STROBE dir=in}
L 4 -100 60 -80 60 {}
T {STROBE} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
L 4 80 0 100 0 {}
T {Q} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=WBACK dir=out}
L 4 80 20 100 20 {}
T {WBACK} 75 14 0 1 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VDD dir=inout}
L 4 -20 100 -20 120 {}
T {VDD} -17 84 0 0 0.2 0.2 {}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
L 4 20 100 20 120 {}
T {VSS} 23 84 0 0 0.2 0.2 {}
T {@symname} -75 -40 0 0 0.3 0.3 {}
T {@name} 75 -40 0 1 0.2 0.2 {}
