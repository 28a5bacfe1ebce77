v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=PA dir=in}
L 7 -100 -50 -80 -50 {}
T {PA} -75 -57 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PB dir=in}
L 7 -100 -30 -80 -30 {}
T {PB} -75 -37 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=XSEL dir=in}
L 7 -100 -10 -80 -10 {}
T {XSEL} -75 -17 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=WLEN dir=in}
L 7 -100 10 -80 10 {}
T {WLEN} -75 3 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=DW dir=in}
L 7 -100 30 -80 30 {}
T {DW} -75 23 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=INLAT dir=in}
L 7 -100 50 -80 50 {}
T {INLAT} -75 43 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=WL dir=out}
L 7 80 -50 100 -50 {}
T {WL} 75 -57 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VDD dir=inout}
L 7 80 -30 100 -30 {}
T {VDD} 75 -37 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VSS dir=inout}
L 7 80 -10 100 -10 {}
T {VSS} 75 -17 0 1 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} -80 75 0 0 0.2 0.2 {}
