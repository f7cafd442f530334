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
L 4 -40 460 40 460 {}
L 4 -40 -10 -40 460 {}
L 4 40 -10 40 460 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=VBAT dir=inout}
T {VBAT} -35 -5 0 0 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=VSS dir=inout}
T {VSS} -35 15 0 0 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=VOUT dir=inout}
T {VOUT} -35 35 0 0 0.12 0.12 {}
B 5 -42.5 57.5 -37.5 62.5 {name=EN dir=in}
T {EN} -35 55 0 0 0.12 0.12 {}
B 5 -42.5 77.5 -37.5 82.5 {name=READY dir=in}
T {READY} -35 75 0 0 0.12 0.12 {}
B 5 -42.5 97.5 -37.5 102.5 {name=CLK dir=in}
T {CLK} -35 95 0 0 0.12 0.12 {}
B 5 -42.5 117.5 -37.5 122.5 {name=DEC dir=in}
T {DEC} -35 115 0 0 0.12 0.12 {}
B 5 -42.5 137.5 -37.5 142.5 {name=BLEED_R dir=in}
T {BLEED_R} -35 135 0 0 0.12 0.12 {}
B 5 -42.5 157.5 -37.5 162.5 {name=CAL_R dir=in}
T {CAL_R} -35 155 0 0 0.12 0.12 {}
B 5 -42.5 177.5 -37.5 182.5 {name=TRIM_R4 dir=in}
T {TRIM_R4} -35 175 0 0 0.12 0.12 {}
B 5 -42.5 197.5 -37.5 202.5 {name=TRIM_R3 dir=in}
T {TRIM_R3} -35 195 0 0 0.12 0.12 {}
B 5 -42.5 217.5 -37.5 222.5 {name=TRIM_R2 dir=in}
T {TRIM_R2} -35 215 0 0 0.12 0.12 {}
B 5 -42.5 237.5 -37.5 242.5 {name=TRIM_R1 dir=in}
T {TRIM_R1} -35 235 0 0 0.12 0.12 {}
B 5 -42.5 257.5 -37.5 262.5 {name=TRIM_R0 dir=in}
T {TRIM_R0} -35 255 0 0 0.12 0.12 {}
B 5 -42.5 277.5 -37.5 282.5 {name=CALV dir=out}
T {CALV} -35 275 0 0 0.12 0.12 {}
B 5 -42.5 297.5 -37.5 302.5 {name=TRIM4 dir=out}
T {TRIM4} -35 295 0 0 0.12 0.12 {}
B 5 -42.5 317.5 -37.5 322.5 {name=TRIM3 dir=out}
T {TRIM3} -35 315 0 0 0.12 0.12 {}
B 5 -42.5 337.5 -37.5 342.5 {name=TRIM2 dir=out}
T {TRIM2} -35 335 0 0 0.12 0.12 {}
B 5 -42.5 357.5 -37.5 362.5 {name=TRIM1 dir=out}
T {TRIM1} -35 355 0 0 0.12 0.12 {}
B 5 -42.5 377.5 -37.5 382.5 {name=TRIM0 dir=out}
T {TRIM0} -35 375 0 0 0.12 0.12 {}
B 5 -42.5 397.5 -37.5 402.5 {name=CLK_R dir=out}
T {CLK_R} -35 395 0 0 0.12 0.12 {}
B 5 -42.5 417.5 -37.5 422.5 {name=DEC_R dir=out}
T {DEC_R} -35 415 0 0 0.12 0.12 {}
B 5 -42.5 437.5 -37.5 442.5 {name=RSTN_R dir=out}
T {RSTN_R} -35 435 0 0 0.12 0.12 {}
T {@symname} -35 465 0 0 0.15 0.15 {}
T {@name} -35 -25 0 0 0.15 0.15 {}
