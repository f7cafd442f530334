v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier} -400 -720 0 0 0.2 0.2 {}
T {Start-up and BIASOK} 700 -720 0 0 0.2 0.2 {}
T {Power-down on EN low} -400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -600 0 0 {name=MP1 l=4u w=2.9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l1 lab=VBAT}
C {lab_pin.sym} -280 -570 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} -320 -600 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} -280 -600 0 1 {name=l4 lab=VBAT}
T {Diode, gives VBP. Two 0.25 uA units (1.45/4 each), gm/ID 8, so the tail copies it within 1.5 %} -240 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -420 0 0 {name=MP2 l=4u w=2.9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -450 0 0 {name=l5 lab=VBAT}
C {lab_pin.sym} -280 -390 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} -320 -420 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} -280 -420 0 1 {name=l8 lab=VBAT}
T {Mirror of MP1, 0.5 uA into MN1} -240 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=MN1 l=1u w=1.95u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} -280 -170 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -320 -200 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} -280 -200 0 1 {name=l12 lab=VSS}
T {Diode, 0.5 uA, gm/ID 18 (weak inversion, PTAT current)} -240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -20 0 0 {name=MN2 l=1u w=15.6u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -50 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} -280 10 0 0 {name=l14 lab=RS}
C {lab_pin.sym} -320 -20 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} -280 -20 0 1 {name=l16 lab=VSS}
T {8 times MN1, 102 mV VGS difference at 0.5 uA (93 mV from the tables plus 9 mV DIBL at VDS 2 V)} -240 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 140 0 0 {name=R1 w=0.5e-6 l=29.9e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} -280 110 0 0 {name=l17 lab=RS}
C {lab_pin.sym} -280 170 0 0 {name=l18 lab=VSS}
T {rppd 157 kohm (10 segments of 29.9 um): 0.5 uA from 102 mV VGS difference (DIBL included) over a body factor of 1.3} -220 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MP3 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l19 lab=VBAT}
C {lab_pin.sym} 820 -570 0 0 {name=l20 lab=NOK}
C {lab_pin.sym} 780 -600 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 820 -600 0 1 {name=l22 lab=VBAT}
T {Leaker, 0.25 uA at 3.0 V while EN is high. W/L of 1/333 keeps the BIASOK branch within the current budget} 860 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -420 0 0 {name=MN3 l=1u w=1.95u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -450 0 0 {name=l23 lab=NOK}
C {lab_pin.sym} 820 -390 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 780 -420 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 820 -420 0 1 {name=l26 lab=VSS}
T {Copy of MN1, sinks 0.5 uA, so NOK falls once the core current passes half its final value} 860 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -240 0 0 {name=MN4 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 820 -210 0 0 {name=l28 lab=SU}
C {lab_pin.sym} 780 -240 0 0 {name=l29 lab=NOK}
C {lab_pin.sym} 820 -240 0 1 {name=l30 lab=VSS}
T {Start-up, a few uA while NOK is high, off once the core conducts} 860 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=MN10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l31 lab=SU}
C {lab_pin.sym} 820 -90 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 780 -120 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 820 -120 0 1 {name=l34 lab=VSS}
T {Opens the start-up path while EN is low, because NOK is then held high} 860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -500 0 0 {name=C10 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -530 0 0 {name=l35 lab=VBAT}
C {lab_pin.sym} 1700 -470 0 0 {name=l36 lab=NOK}
T {63 fF, holds NOK near VBAT through a cell ramp against the channel charge that the long leaker draws from it} 1740 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -20 0 0 {name=MP4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -50 0 0 {name=l37 lab=VBAT}
C {lab_pin.sym} 820 10 0 0 {name=l38 lab=OR1}
C {lab_pin.sym} 780 -20 0 0 {name=l39 lab=NOK}
C {lab_pin.sym} 820 -20 0 1 {name=l40 lab=VBAT}
T {BIASOK = NOR(NOK, ENB). L 1 um for every logic device: shorter hv devices stall the transient through impact ionisation} 860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MP5 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l41 lab=OR1}
C {lab_pin.sym} 820 130 0 0 {name=l42 lab=BIASOK}
C {lab_pin.sym} 780 100 0 0 {name=l43 lab=ENB}
C {lab_pin.sym} 820 100 0 1 {name=l44 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=MN5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l45 lab=BIASOK}
C {lab_pin.sym} 820 270 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 780 240 0 0 {name=l47 lab=NOK}
C {lab_pin.sym} 820 240 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=MN6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l49 lab=BIASOK}
C {lab_pin.sym} 820 390 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 780 360 0 0 {name=l51 lab=ENB}
C {lab_pin.sym} 820 360 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 380 0 0 {name=MP6 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 350 0 0 {name=l53 lab=VBAT}
C {lab_pin.sym} -280 410 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} -320 380 0 0 {name=l55 lab=EN}
C {lab_pin.sym} -280 380 0 1 {name=l56 lab=VBAT}
T {EN inverter} -240 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 500 0 0 {name=MN7 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 470 0 0 {name=l57 lab=ENB}
C {lab_pin.sym} -280 530 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} -320 500 0 0 {name=l59 lab=EN}
C {lab_pin.sym} -280 500 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 380 0 0 {name=MP7 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l61 lab=VBAT}
C {lab_pin.sym} 220 410 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 180 380 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 220 380 0 1 {name=l64 lab=VBAT}
T {Pulls VBP to VBAT, so the core and every mirror are off} 260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MN8 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l65 lab=VBN}
C {lab_pin.sym} 220 530 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l67 lab=ENB}
C {lab_pin.sym} 220 500 0 1 {name=l68 lab=VSS}
T {Grounds VBN} 260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 620 0 0 {name=MP8 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 590 0 0 {name=l69 lab=VBAT}
C {lab_pin.sym} 220 650 0 0 {name=l70 lab=NOK}
C {lab_pin.sym} 180 620 0 0 {name=l71 lab=EN}
C {lab_pin.sym} 220 620 0 1 {name=l72 lab=VBAT}
T {Holds NOK high, so BIASOK shows no glitch when EN rises} 260 600 0 0 0.2 0.2 {}
T {Estimated wire loads} 2300 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2350 -620 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2350 -650 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 2350 -590 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2450 -620 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2450 -650 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 2450 -590 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2550 -620 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2550 -650 0 0 {name=l77 lab=RS}
C {lab_pin.sym} 2550 -590 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2650 -620 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2650 -650 0 0 {name=l79 lab=NOK}
C {lab_pin.sym} 2650 -590 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2750 -620 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2750 -650 0 0 {name=l81 lab=ENB}
C {lab_pin.sym} 2750 -590 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2850 -620 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2850 -650 0 0 {name=l83 lab=OR1}
C {lab_pin.sym} 2850 -590 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2950 -620 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2950 -650 0 0 {name=l85 lab=SU}
C {lab_pin.sym} 2950 -590 0 0 {name=l86 lab=VSS}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -700 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -620 0 0 {name=p3 lab=EN}
C {opin.sym} -700 -580 0 0 {name=p4 lab=VBP}
C {opin.sym} -700 -540 0 0 {name=p5 lab=BIASOK}
