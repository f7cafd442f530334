v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 40 -10 {}
L 4 -40 260 40 260 {}
L 4 -40 -10 -40 260 {}
L 4 40 -10 40 260 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=VBAT dir=inout}
T {VBAT} -35 -5 0 0 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=VSS dir=inout}
T {VSS} -35 15 0 0 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=EN dir=in}
T {EN} -35 35 0 0 0.12 0.12 {}
B 5 -42.5 57.5 -37.5 62.5 {name=CLK dir=in}
T {CLK} -35 55 0 0 0.12 0.12 {}
B 5 -42.5 77.5 -37.5 82.5 {name=DEC dir=in}
T {DEC} -35 75 0 0 0.12 0.12 {}
B 5 -42.5 97.5 -37.5 102.5 {name=CALV dir=in}
T {CALV} -35 95 0 0 0.12 0.12 {}
B 5 -42.5 117.5 -37.5 122.5 {name=BIASOK dir=in}
T {BIASOK} -35 115 0 0 0.12 0.12 {}
B 5 -42.5 137.5 -37.5 142.5 {name=EVAL dir=out}
T {EVAL} -35 135 0 0 0.12 0.12 {}
B 5 -42.5 157.5 -37.5 162.5 {name=READY dir=out}
T {READY} -35 155 0 0 0.12 0.12 {}
B 5 -42.5 177.5 -37.5 182.5 {name=G1 dir=out}
T {G1} -35 175 0 0 0.12 0.12 {}
B 5 -42.5 197.5 -37.5 202.5 {name=G2 dir=out}
T {G2} -35 195 0 0 0.12 0.12 {}
B 5 -42.5 217.5 -37.5 222.5 {name=G3 dir=out}
T {G3} -35 215 0 0 0.12 0.12 {}
B 5 -42.5 237.5 -37.5 242.5 {name=G4 dir=out}
T {G4} -35 235 0 0 0.12 0.12 {}
T {@symname} -35 265 0 0 0.15 0.15 {}
T {@name} -35 -25 0 0 0.15 0.15 {}
