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
L 4 -60 230 60 230 {}
L 4 -60 -20 -60 230 {}
L 4 60 -20 60 230 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VBAT dir=inout}
T {VBAT} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VIN dir=in}
T {VIN} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VREF dir=in}
T {VREF} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=CALV dir=in}
T {CALV} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=TRIM4 dir=in}
T {TRIM4} -55 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=TRIM3 dir=in}
T {TRIM3} -55 114 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=TRIM2 dir=in}
T {TRIM2} -55 134 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=TRIM1 dir=in}
T {TRIM1} -55 154 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=TRIM0 dir=in}
T {TRIM0} -55 174 0 0 0.15 0.15 {}
B 5 -62.5 197.5 -57.5 202.5 {name=VBP dir=in}
T {VBP} -55 194 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=OUTP dir=out}
T {OUTP} 55 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=OUTN dir=out}
T {OUTN} 55 14 0 1 0.15 0.15 {}
T {@symname} -30 -45 0 0 0.2 0.2 {}
T {@name} -30 235 0 0 0.2 0.2 {}
