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
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VBAT dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=VBP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=BIASOK dir=out}
T {VBAT} -75 -46 0 0 0.2 0.2 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
T {EN} -75 -6 0 0 0.2 0.2 {}
T {VBP} 75 -26 0 1 0.2 0.2 {}
T {BIASOK} 75 14 0 1 0.2 0.2 {}
T {@symname} -30 -90 0 0 0.25 0.25 {}
T {@name} -30 75 0 0 0.25 0.25 {}
