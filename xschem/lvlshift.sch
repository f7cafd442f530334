v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VBAT}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=READY}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=CLK}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=DEC}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=BLEED_R}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=CAL_R}
C {ipin.sym} -400 -130 0 0 {name=p9 lab=TRIM_R4}
C {ipin.sym} -400 -100 0 0 {name=p10 lab=TRIM_R3}
C {ipin.sym} -400 -70 0 0 {name=p11 lab=TRIM_R2}
C {ipin.sym} -400 -40 0 0 {name=p12 lab=TRIM_R1}
C {ipin.sym} -400 -10 0 0 {name=p13 lab=TRIM_R0}
C {opin.sym} -400 20 0 0 {name=p14 lab=CALV}
C {opin.sym} -400 50 0 0 {name=p15 lab=TRIM4}
C {opin.sym} -400 80 0 0 {name=p16 lab=TRIM3}
C {opin.sym} -400 110 0 0 {name=p17 lab=TRIM2}
C {opin.sym} -400 140 0 0 {name=p18 lab=TRIM1}
C {opin.sym} -400 170 0 0 {name=p19 lab=TRIM0}
C {opin.sym} -400 200 0 0 {name=p20 lab=CLK_R}
C {opin.sym} -400 230 0 0 {name=p21 lab=DEC_R}
C {opin.sym} -400 260 0 0 {name=p22 lab=RSTN_R}
T {Release. Until EN and READY are high the cell side ignores the logic} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPRA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=RELB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VBAT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VBAT}
T {RELB = EN nand READY} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPRB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=RELB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=READY}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VBAT}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNRA l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=RELB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=RX}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNRB l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=RX}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=READY}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=REL}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=RELB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VBAT}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MNR l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=REL}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=RELB}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {Up-shifters. CALV low and TRIM at mid-code 10000 until release} 0 150 0 0 0.3 0.3 {}
C {lvlshift_up.sym} 0 300 0 0 {name=xup_cal}
C {lab_pin.sym} -40 300 0 0 {name=l25 lab=VBAT}
C {lab_pin.sym} -40 320 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -40 340 0 0 {name=l27 lab=VOUT}
C {lab_pin.sym} -40 360 0 0 {name=l28 lab=CAL_R}
C {lab_pin.sym} -40 380 0 0 {name=l29 lab=RELB}
C {lab_pin.sym} -40 400 0 0 {name=l30 lab=CALV}
C {lab_pin.sym} -40 420 0 0 {name=l31 lab=CALVB}
C {lvlshift_uph.sym} 300 300 0 0 {name=xup_trim4}
C {lab_pin.sym} 260 300 0 0 {name=l32 lab=VBAT}
C {lab_pin.sym} 260 320 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 260 340 0 0 {name=l34 lab=VOUT}
C {lab_pin.sym} 260 360 0 0 {name=l35 lab=TRIM_R4}
C {lab_pin.sym} 260 380 0 0 {name=l36 lab=RELB}
C {lab_pin.sym} 260 400 0 0 {name=l37 lab=TRIM4}
C {lab_pin.sym} 260 420 0 0 {name=l38 lab=TRIMB4}
C {lvlshift_up.sym} 600 300 0 0 {name=xup_trim3}
C {lab_pin.sym} 560 300 0 0 {name=l39 lab=VBAT}
C {lab_pin.sym} 560 320 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 560 340 0 0 {name=l41 lab=VOUT}
C {lab_pin.sym} 560 360 0 0 {name=l42 lab=TRIM_R3}
C {lab_pin.sym} 560 380 0 0 {name=l43 lab=RELB}
C {lab_pin.sym} 560 400 0 0 {name=l44 lab=TRIM3}
C {lab_pin.sym} 560 420 0 0 {name=l45 lab=TRIMB3}
C {lvlshift_up.sym} 900 300 0 0 {name=xup_trim2}
C {lab_pin.sym} 860 300 0 0 {name=l46 lab=VBAT}
C {lab_pin.sym} 860 320 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 860 340 0 0 {name=l48 lab=VOUT}
C {lab_pin.sym} 860 360 0 0 {name=l49 lab=TRIM_R2}
C {lab_pin.sym} 860 380 0 0 {name=l50 lab=RELB}
C {lab_pin.sym} 860 400 0 0 {name=l51 lab=TRIM2}
C {lab_pin.sym} 860 420 0 0 {name=l52 lab=TRIMB2}
C {lvlshift_up.sym} 1200 300 0 0 {name=xup_trim1}
C {lab_pin.sym} 1160 300 0 0 {name=l53 lab=VBAT}
C {lab_pin.sym} 1160 320 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1160 340 0 0 {name=l55 lab=VOUT}
C {lab_pin.sym} 1160 360 0 0 {name=l56 lab=TRIM_R1}
C {lab_pin.sym} 1160 380 0 0 {name=l57 lab=RELB}
C {lab_pin.sym} 1160 400 0 0 {name=l58 lab=TRIM1}
C {lab_pin.sym} 1160 420 0 0 {name=l59 lab=TRIMB1}
C {lvlshift_up.sym} 1500 300 0 0 {name=xup_trim0}
C {lab_pin.sym} 1460 300 0 0 {name=l60 lab=VBAT}
C {lab_pin.sym} 1460 320 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1460 340 0 0 {name=l62 lab=VOUT}
C {lab_pin.sym} 1460 360 0 0 {name=l63 lab=TRIM_R0}
C {lab_pin.sym} 1460 380 0 0 {name=l64 lab=RELB}
C {lab_pin.sym} 1460 400 0 0 {name=l65 lab=TRIM0}
C {lab_pin.sym} 1460 420 0 0 {name=l66 lab=TRIMB0}
T {Down-shifters to the logic on the rail} 0 450 0 0 0.3 0.3 {}
C {lvlshift_down.sym} 0 600 0 0 {name=xdn_clk}
C {lab_pin.sym} -40 600 0 0 {name=l67 lab=VBAT}
C {lab_pin.sym} -40 620 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} -40 640 0 0 {name=l69 lab=VOUT}
C {lab_pin.sym} -40 660 0 0 {name=l70 lab=CLK}
C {lab_pin.sym} -40 680 0 0 {name=l71 lab=CLK_R}
C {lvlshift_down.sym} 300 600 0 0 {name=xdn_dec}
C {lab_pin.sym} 260 600 0 0 {name=l72 lab=VBAT}
C {lab_pin.sym} 260 620 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 260 640 0 0 {name=l74 lab=VOUT}
C {lab_pin.sym} 260 660 0 0 {name=l75 lab=DEC}
C {lab_pin.sym} 260 680 0 0 {name=l76 lab=DEC_R}
C {lvlshift_down.sym} 600 600 0 0 {name=xdn_rst}
C {lab_pin.sym} 560 600 0 0 {name=l77 lab=VBAT}
C {lab_pin.sym} 560 620 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 560 640 0 0 {name=l79 lab=VOUT}
C {lab_pin.sym} 560 660 0 0 {name=l80 lab=REL}
C {lab_pin.sym} 560 680 0 0 {name=l81 lab=RSTN_R}
T {Bleed on the rail} 0 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MBLEED l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l82 lab=VOUT}
C {lab_pin.sym} -20 900 0 0 {name=l83 lab=BLEED_R}
C {lab_pin.sym} 20 930 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l85 lab=VSS}
T {200 uA at tt with 1.1 V of gate drive (143 uA at ss_cold, 258 uA at ff_hot)} 40 940 0 0 0.15 0.15 {}
T {Estimated wire loads} 0 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l86 lab=RELB}
C {lab_pin.sym} 0 1230 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l88 lab=CALV}
C {lab_pin.sym} 300 1230 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l90 lab=TRIM4}
C {lab_pin.sym} 600 1230 0 0 {name=l91 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l92 lab=TRIM3}
C {lab_pin.sym} 900 1230 0 0 {name=l93 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l94 lab=TRIM2}
C {lab_pin.sym} 1200 1230 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l96 lab=TRIM1}
C {lab_pin.sym} 1500 1230 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l98 lab=TRIM0}
C {lab_pin.sym} 1800 1230 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=C8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l100 lab=CLK_R}
C {lab_pin.sym} 2100 1230 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l102 lab=DEC_R}
C {lab_pin.sym} 2400 1230 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C10 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l104 lab=RSTN_R}
C {lab_pin.sym} 0 1530 0 0 {name=l105 lab=VSS}
