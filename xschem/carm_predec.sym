v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=A0 dir=in}
L 7 -100 -90 -80 -90 {}
T {A0} -75 -97 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=A1 dir=in}
L 7 -100 -70 -80 -70 {}
T {A1} -75 -77 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=A2 dir=in}
L 7 -100 -50 -80 -50 {}
T {A2} -75 -57 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=A3 dir=in}
L 7 -100 -30 -80 -30 {}
T {A3} -75 -37 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INLAT dir=in}
L 7 -100 -10 -80 -10 {}
T {INLAT} -75 -17 0 0 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=PA0 dir=out}
L 7 80 -90 100 -90 {}
T {PA0} 75 -97 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=PA1 dir=out}
L 7 80 -70 100 -70 {}
T {PA1} 75 -77 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=PA2 dir=out}
L 7 80 -50 100 -50 {}
T {PA2} 75 -57 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=PA3 dir=out}
L 7 80 -30 100 -30 {}
T {PA3} 75 -37 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=PB0 dir=out}
L 7 80 -10 100 -10 {}
T {PB0} 75 -17 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=PB1 dir=out}
L 7 80 10 100 10 {}
T {PB1} 75 3 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=PB2 dir=out}
L 7 80 30 100 30 {}
T {PB2} 75 23 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=PB3 dir=out}
L 7 80 50 100 50 {}
T {PB3} 75 43 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=VDD dir=inout}
L 7 80 70 100 70 {}
T {VDD} 75 63 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=VSS dir=inout}
L 7 80 90 100 90 {}
T {VSS} 75 83 0 1 0.2 0.2 {}
T {@symname} -80 -140 0 0 0.3 0.3 {}
T {@name} -80 115 0 0 0.2 0.2 {}
