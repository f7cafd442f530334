v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=VBAT dir=inout}
B 5 -62.5 -52.5 -57.5 -47.5 {name=VSS dir=inout}
B 5 62.5 -2.5 57.5 2.5 {name=VOUT dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=G1 dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=G2 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=G3 dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=G4 dir=in}
T {VBAT} -55 -76 0 0 0.15 0.15 {}
T {VSS} -55 -56 0 0 0.15 0.15 {}
T {VOUT} 25 -6 0 0 0.15 0.15 {}
T {G1} -55 -16 0 0 0.15 0.15 {}
T {G2} -55 4 0 0 0.15 0.15 {}
T {G3} -55 24 0 0 0.15 0.15 {}
T {G4} -55 44 0 0 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
