v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Series state A: S1 and S2 on. Parallel state B: S4 turns on before S3.} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=G1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=G2}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=G3}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=G4}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M1 l=0.5u w=75u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 lab=VBAT}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=G1}
C {lab_pin.sym} -180 -270 0 1 {name=l3 lab=CT}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=VBAT}
T {S1: 104 ohm at ss_cold 2.6 V. With S2 the series path is 185 ohm, 95 % settled 54 ns after turn-on. Narrower than that costs gate charge for no gain, since a PFM packet loses nothing to switch resistance} -150 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=M2 l=0.6u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l5 lab=CB}
C {lab_pin.sym} -220 -100 0 0 {name=l6 lab=G2}
C {lab_pin.sym} -180 -70 0 1 {name=l7 lab=VOUT}
C {lab_pin.sym} -180 -100 0 1 {name=l8 lab=VSS}
T {S2: source on the rail, so body effect and only 1.5 V of drive. 81 ohm at ss_cold} -150 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=M3 l=0.6u w=35u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l9 lab=CT}
C {lab_pin.sym} -220 100 0 0 {name=l10 lab=G3}
C {lab_pin.sym} -180 130 0 1 {name=l11 lab=VOUT}
C {lab_pin.sym} -180 100 0 1 {name=l12 lab=VSS}
T {S3: same drive as S2. 187 ohm at ss_cold (196 at ff_hot), 14 times S4: at start-up CB dips by R4/(R3+R4) of the full flying voltage, under 0.25 V at 3.2 V} -150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 0 0 {name=M4 l=0.6u w=150u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l13 lab=CB}
C {lab_pin.sym} -220 300 0 0 {name=l14 lab=G4}
C {lab_pin.sym} -180 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 300 0 1 {name=l16 lab=VSS}
T {S4: full cell drive from ground. 13 ohm at ss_cold, 17 at ff_hot} -150 290 0 0 0.2 0.2 {}
T {Cfly: 16 units of 62 x 62 um, 5.8 pF each, 92 pF in all. Top plate on CT, Metal5 plate on CB} 200 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=C1 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -280 0 0 {name=l100 lab=CT}
C {lab_pin.sym} 200 -220 0 0 {name=l101 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 280 -250 0 0 {name=C2 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -280 0 0 {name=l102 lab=CT}
C {lab_pin.sym} 280 -220 0 0 {name=l103 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 360 -250 0 0 {name=C3 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -280 0 0 {name=l104 lab=CT}
C {lab_pin.sym} 360 -220 0 0 {name=l105 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 440 -250 0 0 {name=C4 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -280 0 0 {name=l106 lab=CT}
C {lab_pin.sym} 440 -220 0 0 {name=l107 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 520 -250 0 0 {name=C5 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 0 {name=l108 lab=CT}
C {lab_pin.sym} 520 -220 0 0 {name=l109 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=C6 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 0 {name=l110 lab=CT}
C {lab_pin.sym} 600 -220 0 0 {name=l111 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 680 -250 0 0 {name=C7 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -280 0 0 {name=l112 lab=CT}
C {lab_pin.sym} 680 -220 0 0 {name=l113 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 760 -250 0 0 {name=C8 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -280 0 0 {name=l114 lab=CT}
C {lab_pin.sym} 760 -220 0 0 {name=l115 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 200 -130 0 0 {name=C9 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -160 0 0 {name=l116 lab=CT}
C {lab_pin.sym} 200 -100 0 0 {name=l117 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 280 -130 0 0 {name=C10 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -160 0 0 {name=l118 lab=CT}
C {lab_pin.sym} 280 -100 0 0 {name=l119 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 360 -130 0 0 {name=C11 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -160 0 0 {name=l120 lab=CT}
C {lab_pin.sym} 360 -100 0 0 {name=l121 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 440 -130 0 0 {name=C12 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -160 0 0 {name=l122 lab=CT}
C {lab_pin.sym} 440 -100 0 0 {name=l123 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 520 -130 0 0 {name=C13 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -160 0 0 {name=l124 lab=CT}
C {lab_pin.sym} 520 -100 0 0 {name=l125 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 600 -130 0 0 {name=C14 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -160 0 0 {name=l126 lab=CT}
C {lab_pin.sym} 600 -100 0 0 {name=l127 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 680 -130 0 0 {name=C15 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -160 0 0 {name=l128 lab=CT}
C {lab_pin.sym} 680 -100 0 0 {name=l129 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 760 -130 0 0 {name=C16 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -160 0 0 {name=l130 lab=CT}
C {lab_pin.sym} 760 -100 0 0 {name=l131 lab=CB}
T {Estimated wire loads. CB carries the Metal5 plate over the substrate, about 8 aF/um2} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 150 0 0 {name=C17 model=cparasitic C=490f spiceprefix=X}
C {lab_pin.sym} 200 120 0 0 {name=l200 lab=CB}
C {lab_pin.sym} 200 180 0 0 {name=l201 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 150 0 0 {name=C18 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l202 lab=CT}
C {lab_pin.sym} 300 180 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 150 0 0 {name=C19 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l204 lab=G1}
C {lab_pin.sym} 400 180 0 0 {name=l205 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 150 0 0 {name=C20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l206 lab=G2}
C {lab_pin.sym} 500 180 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 150 0 0 {name=C21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l208 lab=G3}
C {lab_pin.sym} 600 180 0 0 {name=l209 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 150 0 0 {name=C22 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l210 lab=G4}
C {lab_pin.sym} 700 180 0 0 {name=l211 lab=VSS}
