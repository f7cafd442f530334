v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -600 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -1200 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -540 0 0 {name=p3 lab=VIN}
C {ipin.sym} -1200 -510 0 0 {name=p4 lab=VREF}
C {ipin.sym} -1200 -480 0 0 {name=p5 lab=CALV}
C {ipin.sym} -1200 -450 0 0 {name=p6 lab=TRIM4}
C {ipin.sym} -1200 -420 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -1200 -390 0 0 {name=p8 lab=TRIM2}
C {ipin.sym} -1200 -360 0 0 {name=p9 lab=TRIM1}
C {ipin.sym} -1200 -330 0 0 {name=p10 lab=TRIM0}
C {ipin.sym} -1200 -300 0 0 {name=p11 lab=VBP}
C {opin.sym} -1200 -270 0 0 {name=p12 lab=OUTP}
C {opin.sym} -1200 -240 0 0 {name=p13 lab=OUTN}
T {Comparator preamplifier and trim DAC} -1200 -900 0 0 0.6 0.6 {}
T {Input switches} -800 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -500 0 0 {name=MPCI l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -530 0 0 {name=l14 lab=VBAT}
C {lab_pin.sym} -820 -500 0 0 {name=l15 lab=CALV}
C {lab_pin.sym} -780 -470 0 0 {name=l16 lab=CALB}
C {lab_pin.sym} -780 -500 0 1 {name=l17 lab=VBAT}
T {CALV complement, logic size} -860 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -300 0 0 {name=MNCI l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -330 0 0 {name=l18 lab=CALB}
C {lab_pin.sym} -820 -300 0 0 {name=l19 lab=CALV}
C {lab_pin.sym} -780 -270 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -780 -300 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -500 0 0 {name=MNSI l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -530 0 0 {name=l22 lab=VIN}
C {lab_pin.sym} -520 -500 0 0 {name=l23 lab=CALB}
C {lab_pin.sym} -480 -470 0 0 {name=l24 lab=GIN}
C {lab_pin.sym} -480 -500 0 1 {name=l25 lab=VSS}
T {VIN switch, NMOS half conducts from 0 V} -560 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -300 0 0 {name=MPSI l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 0 {name=l26 lab=GIN}
C {lab_pin.sym} -520 -300 0 0 {name=l27 lab=CALV}
C {lab_pin.sym} -480 -270 0 0 {name=l28 lab=VIN}
C {lab_pin.sym} -480 -300 0 1 {name=l29 lab=VBAT}
T {PMOS half keeps it on up to 1.6 V} -560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -500 0 0 {name=MNSR l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -530 0 0 {name=l30 lab=VREF}
C {lab_pin.sym} -220 -500 0 0 {name=l31 lab=CALV}
C {lab_pin.sym} -180 -470 0 0 {name=l32 lab=GIN}
C {lab_pin.sym} -180 -500 0 1 {name=l33 lab=VSS}
T {Ties the VIN side to VREF while CALV is high} -260 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MPSR l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l34 lab=GIN}
C {lab_pin.sym} -220 -300 0 0 {name=l35 lab=CALB}
C {lab_pin.sym} -180 -270 0 0 {name=l36 lab=VREF}
C {lab_pin.sym} -180 -300 0 1 {name=l37 lab=VBAT}
T {Tail and input pair} 200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=MT l=4u w=23.2u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l42 lab=VBAT}
C {lab_pin.sym} 280 -600 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 320 -570 0 0 {name=l44 lab=TAIL}
C {lab_pin.sym} 320 -600 0 1 {name=l45 lab=VBAT}
T {Tail 4 uA, 16 VBP units from gmid/sizes.txt} 240 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -400 0 0 {name=M1 l=1u w=32.75u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -430 0 0 {name=l46 lab=TAIL}
C {lab_pin.sym} 130 -400 0 0 {name=l47 lab=GIN}
C {lab_pin.sym} 170 -370 0 0 {name=l48 lab=OUTN}
C {lab_pin.sym} 170 -400 0 1 {name=l49 lab=TAIL}
T {gm/ID 18.4 from gmid/sizes.txt, 33 um2 for 0.8 mV sigma} 90 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -400 0 0 {name=M2 l=1u w=32.75u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -430 0 0 {name=l50 lab=TAIL}
C {lab_pin.sym} 430 -400 0 0 {name=l51 lab=VREF}
C {lab_pin.sym} 470 -370 0 0 {name=l52 lab=OUTP}
C {lab_pin.sym} 470 -400 0 1 {name=l53 lab=TAIL}
T {Same as M1, well tied to TAIL for headroom at ss_cold} 390 -355 0 0 0.2 0.2 {}
T {Diode loads with cross-coupled pair} 100 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=MD1 l=2u w=1.32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l56 lab=OUTN}
C {lab_pin.sym} 80 -100 0 0 {name=l57 lab=OUTN}
C {lab_pin.sym} 120 -70 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l59 lab=VSS}
T {Diode, 0.33u fingers as gmid/sizes.txt, L 2u for a 9 MHz pole} 40 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MX1 l=2u w=0.99u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l60 lab=OUTN}
C {lab_pin.sym} 280 -100 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 320 -70 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l63 lab=VSS}
T {Cross-coupled, 3 of 4 diode fingers for gain 13} 240 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MX2 l=2u w=0.99u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l64 lab=OUTP}
C {lab_pin.sym} 480 -100 0 0 {name=l65 lab=OUTN}
C {lab_pin.sym} 520 -70 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MD2 l=2u w=1.32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l68 lab=OUTP}
C {lab_pin.sym} 680 -100 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 720 -70 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=l71 lab=VSS}
T {Trim DAC bias} -1200 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 200 0 0 {name=MPR l=4u w=1.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 170 0 0 {name=l76 lab=VBAT}
C {lab_pin.sym} -1120 200 0 0 {name=l77 lab=VBP}
C {lab_pin.sym} -1080 230 0 0 {name=l78 lab=NB}
C {lab_pin.sym} -1080 200 0 1 {name=l79 lab=VBAT}
T {One VBP unit, 0.25 uA from gmid/sizes.txt} -1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 400 0 0 {name=MNB l=7.6u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 370 0 0 {name=l80 lab=NB}
C {lab_pin.sym} -1120 400 0 0 {name=l81 lab=NB}
C {lab_pin.sym} -1080 430 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} -1080 400 0 1 {name=l83 lab=VSS}
T {Eight DAC units, Iu 31 nA for a 1.7 mV step at tt} -1160 445 0 0 0.2 0.2 {}
T {Trim DAC, bit k sinks 2^k Iu} -700 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 500 0 0 {name=MU0 l=7.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 470 0 0 {name=l86 lab=U0}
C {lab_pin.sym} -720 500 0 0 {name=l87 lab=NB}
C {lab_pin.sym} -680 530 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} -680 500 0 1 {name=l89 lab=VSS}
T {Unit 0.5u x 7.6u per finger, gm/ID 14, 5 % sigma} -760 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 300 0 0 {name=MSN0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 270 0 0 {name=l90 lab=OUTN}
C {lab_pin.sym} -820 300 0 0 {name=l91 lab=TRIM0}
C {lab_pin.sym} -780 330 0 0 {name=l92 lab=U0}
C {lab_pin.sym} -780 300 0 1 {name=l93 lab=VSS}
T {One 0.3u switch per bit, because unit-scaled switches at L 1u slow the outputs past one decision window} -860 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 300 0 0 {name=MSP0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l94 lab=OUTP}
C {lab_pin.sym} -620 300 0 0 {name=l95 lab=TRIMB0}
C {lab_pin.sym} -580 330 0 0 {name=l96 lab=U0}
C {lab_pin.sym} -580 300 0 1 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 700 0 0 {name=MPI0 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 670 0 0 {name=l98 lab=VBAT}
C {lab_pin.sym} -720 700 0 0 {name=l99 lab=TRIM0}
C {lab_pin.sym} -680 730 0 0 {name=l100 lab=TRIMB0}
C {lab_pin.sym} -680 700 0 1 {name=l101 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 900 0 0 {name=MNI0 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 870 0 0 {name=l102 lab=TRIMB0}
C {lab_pin.sym} -720 900 0 0 {name=l103 lab=TRIM0}
C {lab_pin.sym} -680 930 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} -680 900 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 500 0 0 {name=MU1 l=7.6u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -330 470 0 0 {name=l108 lab=U1}
C {lab_pin.sym} -370 500 0 0 {name=l109 lab=NB}
C {lab_pin.sym} -330 530 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} -330 500 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 300 0 0 {name=MSN1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -430 270 0 0 {name=l112 lab=OUTN}
C {lab_pin.sym} -470 300 0 0 {name=l113 lab=TRIM1}
C {lab_pin.sym} -430 330 0 0 {name=l114 lab=U1}
C {lab_pin.sym} -430 300 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 300 0 0 {name=MSP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 270 0 0 {name=l116 lab=OUTP}
C {lab_pin.sym} -270 300 0 0 {name=l117 lab=TRIMB1}
C {lab_pin.sym} -230 330 0 0 {name=l118 lab=U1}
C {lab_pin.sym} -230 300 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 700 0 0 {name=MPI1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 670 0 0 {name=l120 lab=VBAT}
C {lab_pin.sym} -370 700 0 0 {name=l121 lab=TRIM1}
C {lab_pin.sym} -330 730 0 0 {name=l122 lab=TRIMB1}
C {lab_pin.sym} -330 700 0 1 {name=l123 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 900 0 0 {name=MNI1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -330 870 0 0 {name=l124 lab=TRIMB1}
C {lab_pin.sym} -370 900 0 0 {name=l125 lab=TRIM1}
C {lab_pin.sym} -330 930 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} -330 900 0 1 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MU2 l=7.6u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l130 lab=U2}
C {lab_pin.sym} -20 500 0 0 {name=l131 lab=NB}
C {lab_pin.sym} 20 530 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l133 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 300 0 0 {name=MSN2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 0 {name=l134 lab=OUTN}
C {lab_pin.sym} -120 300 0 0 {name=l135 lab=TRIM2}
C {lab_pin.sym} -80 330 0 0 {name=l136 lab=U2}
C {lab_pin.sym} -80 300 0 1 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MSP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l138 lab=OUTP}
C {lab_pin.sym} 80 300 0 0 {name=l139 lab=TRIMB2}
C {lab_pin.sym} 120 330 0 0 {name=l140 lab=U2}
C {lab_pin.sym} 120 300 0 1 {name=l141 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MPI2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l142 lab=VBAT}
C {lab_pin.sym} -20 700 0 0 {name=l143 lab=TRIM2}
C {lab_pin.sym} 20 730 0 0 {name=l144 lab=TRIMB2}
C {lab_pin.sym} 20 700 0 1 {name=l145 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNI2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l146 lab=TRIMB2}
C {lab_pin.sym} -20 900 0 0 {name=l147 lab=TRIM2}
C {lab_pin.sym} 20 930 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 500 0 0 {name=MU3 l=7.6u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 470 0 0 {name=l152 lab=U3}
C {lab_pin.sym} 330 500 0 0 {name=l153 lab=NB}
C {lab_pin.sym} 370 530 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 370 500 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 300 0 0 {name=MSN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 270 0 0 {name=l156 lab=OUTN}
C {lab_pin.sym} 230 300 0 0 {name=l157 lab=TRIM3}
C {lab_pin.sym} 270 330 0 0 {name=l158 lab=U3}
C {lab_pin.sym} 270 300 0 1 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 300 0 0 {name=MSP3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 0 {name=l160 lab=OUTP}
C {lab_pin.sym} 430 300 0 0 {name=l161 lab=TRIMB3}
C {lab_pin.sym} 470 330 0 0 {name=l162 lab=U3}
C {lab_pin.sym} 470 300 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 700 0 0 {name=MPI3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 670 0 0 {name=l164 lab=VBAT}
C {lab_pin.sym} 330 700 0 0 {name=l165 lab=TRIM3}
C {lab_pin.sym} 370 730 0 0 {name=l166 lab=TRIMB3}
C {lab_pin.sym} 370 700 0 1 {name=l167 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 900 0 0 {name=MNI3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 870 0 0 {name=l168 lab=TRIMB3}
C {lab_pin.sym} 330 900 0 0 {name=l169 lab=TRIM3}
C {lab_pin.sym} 370 930 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 370 900 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 500 0 0 {name=MU4 l=7.6u w=8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l174 lab=U4}
C {lab_pin.sym} 680 500 0 0 {name=l175 lab=NB}
C {lab_pin.sym} 720 530 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 720 500 0 1 {name=l177 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MSN4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l178 lab=OUTN}
C {lab_pin.sym} 580 300 0 0 {name=l179 lab=TRIM4}
C {lab_pin.sym} 620 330 0 0 {name=l180 lab=U4}
C {lab_pin.sym} 620 300 0 1 {name=l181 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MSP4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l182 lab=OUTP}
C {lab_pin.sym} 780 300 0 0 {name=l183 lab=TRIMB4}
C {lab_pin.sym} 820 330 0 0 {name=l184 lab=U4}
C {lab_pin.sym} 820 300 0 1 {name=l185 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 700 0 0 {name=MPI4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l186 lab=VBAT}
C {lab_pin.sym} 680 700 0 0 {name=l187 lab=TRIM4}
C {lab_pin.sym} 720 730 0 0 {name=l188 lab=TRIMB4}
C {lab_pin.sym} 720 700 0 1 {name=l189 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=MNI4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l190 lab=TRIMB4}
C {lab_pin.sym} 680 900 0 0 {name=l191 lab=TRIM4}
C {lab_pin.sym} 720 930 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 720 900 0 1 {name=l193 lab=VSS}
T {Fixed unit, on OUTP only during calibration} 1100 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 500 0 0 {name=MUF l=7.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l196 lab=UF}
C {lab_pin.sym} 1080 500 0 0 {name=l197 lab=NB}
C {lab_pin.sym} 1120 530 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 1120 500 0 1 {name=l199 lab=VSS}
T {Half an LSB step toward below while searching} 1040 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MSFP l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l200 lab=OUTP}
C {lab_pin.sym} 980 300 0 0 {name=l201 lab=CALV}
C {lab_pin.sym} 1020 330 0 0 {name=l202 lab=UF}
C {lab_pin.sym} 1020 300 0 1 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MSFV l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l204 lab=VBAT}
C {lab_pin.sym} 1180 300 0 0 {name=l205 lab=CALB}
C {lab_pin.sym} 1220 330 0 0 {name=l206 lab=UF}
C {lab_pin.sym} 1220 300 0 1 {name=l207 lab=VSS}
T {To VBAT in regulation, so the search rounds to the nearest code} 1140 345 0 0 0.2 0.2 {}
