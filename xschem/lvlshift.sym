v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -160 140 -160 {}
L 4 140 -160 140 140 {}
L 4 140 140 -140 140 {}
L 4 -140 140 -140 -160 {}
T {@symname} -40 100 0 0 0.25 0.25 {}
T {@name} -140 -185 0 0 0.2 0.2 {}
L 4 -160 -140 -140 -140 {}
B 5 -162.5 -142.5 -157.5 -137.5 {name=VBAT dir=inout}
T {VBAT} -135 -147 0 0 0.15 0.15 {}
L 4 -160 -120 -140 -120 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=VSS dir=inout}
T {VSS} -135 -127 0 0 0.15 0.15 {}
L 4 -160 -100 -140 -100 {}
B 5 -162.5 -102.5 -157.5 -97.5 {name=VOUT dir=inout}
T {VOUT} -135 -107 0 0 0.15 0.15 {}
L 4 -160 -80 -140 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=EN dir=in}
T {EN} -135 -87 0 0 0.15 0.15 {}
L 4 -160 -60 -140 -60 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=READY dir=in}
T {READY} -135 -67 0 0 0.15 0.15 {}
L 4 -160 -40 -140 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=CLK dir=in}
T {CLK} -135 -47 0 0 0.15 0.15 {}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=DEC dir=in}
T {DEC} -135 -27 0 0 0.15 0.15 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=BLEED_R dir=in}
T {BLEED_R} -135 -7 0 0 0.15 0.15 {}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=CAL_R dir=in}
T {CAL_R} -135 13 0 0 0.15 0.15 {}
L 4 -160 40 -140 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=TRIM_R4 dir=in}
T {TRIM_R4} -135 33 0 0 0.15 0.15 {}
L 4 -160 60 -140 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=TRIM_R3 dir=in}
T {TRIM_R3} -135 53 0 0 0.15 0.15 {}
L 4 -160 80 -140 80 {}
B 5 -162.5 77.5 -157.5 82.5 {name=TRIM_R2 dir=in}
T {TRIM_R2} -135 73 0 0 0.15 0.15 {}
L 4 -160 100 -140 100 {}
B 5 -162.5 97.5 -157.5 102.5 {name=TRIM_R1 dir=in}
T {TRIM_R1} -135 93 0 0 0.15 0.15 {}
L 4 -160 120 -140 120 {}
B 5 -162.5 117.5 -157.5 122.5 {name=TRIM_R0 dir=in}
T {TRIM_R0} -135 113 0 0 0.15 0.15 {}
L 4 140 -140 160 -140 {}
B 5 157.5 -142.5 162.5 -137.5 {name=CALV dir=out}
T {CALV} 135 -147 0 1 0.15 0.15 {}
L 4 140 -120 160 -120 {}
B 5 157.5 -122.5 162.5 -117.5 {name=TRIM4 dir=out}
T {TRIM4} 135 -127 0 1 0.15 0.15 {}
L 4 140 -100 160 -100 {}
B 5 157.5 -102.5 162.5 -97.5 {name=TRIM3 dir=out}
T {TRIM3} 135 -107 0 1 0.15 0.15 {}
L 4 140 -80 160 -80 {}
B 5 157.5 -82.5 162.5 -77.5 {name=TRIM2 dir=out}
T {TRIM2} 135 -87 0 1 0.15 0.15 {}
L 4 140 -60 160 -60 {}
B 5 157.5 -62.5 162.5 -57.5 {name=TRIM1 dir=out}
T {TRIM1} 135 -67 0 1 0.15 0.15 {}
L 4 140 -40 160 -40 {}
B 5 157.5 -42.5 162.5 -37.5 {name=TRIM0 dir=out}
T {TRIM0} 135 -47 0 1 0.15 0.15 {}
L 4 140 -20 160 -20 {}
B 5 157.5 -22.5 162.5 -17.5 {name=CLK_R dir=out}
T {CLK_R} 135 -27 0 1 0.15 0.15 {}
L 4 140 0 160 0 {}
B 5 157.5 -2.5 162.5 2.5 {name=DEC_R dir=out}
T {DEC_R} 135 -7 0 1 0.15 0.15 {}
L 4 140 20 160 20 {}
B 5 157.5 17.5 162.5 22.5 {name=RSTN_R dir=out}
T {RSTN_R} 135 13 0 1 0.15 0.15 {}
