v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 110 60 110 {}
L 4 -60 -20 -60 110 {}
L 4 60 -20 60 110 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VBAT dir=inout}
T {VBAT} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=EVAL dir=in}
T {EVAL} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=INP dir=in}
T {INP} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=INN dir=in}
T {INN} -55 74 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=DEC dir=out}
T {DEC} 55 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=DECB dir=out}
T {DECB} 55 14 0 1 0.15 0.15 {}
T {@symname} -30 -45 0 0 0.2 0.2 {}
T {@name} -30 115 0 0 0.2 0.2 {}
