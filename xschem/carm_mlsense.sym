v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ML dir=inout}
L 7 80 -30 100 -30 {}
T {ML} 75 -37 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PCHML_B dir=in}
L 7 -100 -30 -80 -30 {}
T {PCHML_B} -75 -37 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=FLAGEN dir=in}
L 7 -100 -10 -80 -10 {}
T {FLAGEN} -75 -17 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=MATCH dir=out}
L 7 80 -10 100 -10 {}
T {MATCH} 75 -17 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
L 7 80 10 100 10 {}
T {VDD} 75 3 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
L 7 80 30 100 30 {}
T {VSS} 75 23 0 1 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.3 0.3 {}
T {@name} -80 55 0 0 0.2 0.2 {}
