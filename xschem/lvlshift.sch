v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Release, REL = EN and READY} -100 -120 0 0 0.25 0.25 {}
T {Inverter 2u / 1u pmos, 1u / 1u nmos.
It drives seven gates across the block.} 380 -60 0 0 0.2 0.2 {}
T {Up-shifters and forcing} -100 100 0 0 0.25 0.25 {}
T {Until REL is high the outputs are forced after the shifters:
CALV low, TRIM at mid-code 10000. The forcing does not depend
on the shifter latches, which are undefined while the rail is at 0.} -100 1020 0 0 0.2 0.2 {}
T {Down-shifters on the rail} 600 100 0 0 0.25 0.25 {}
T {Bleed 200 uA at 1.1 V, tt. L 1 um like every logic device.
hv rather than lv because the drain is the rail, which a stuck
comparator can pump to 1.6 V. 143 uA at ss_cold (1.078 V),
258 uA at ff_hot (1.122 V).} 820 640 0 0 0.2 0.2 {}
T {Wire loads} 1100 100 0 0 0.25 0.25 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=EN}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=READY}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=CLK}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=DEC}
C {ipin.sym} -600 -90 0 0 {name=p8 lab=BLEED_R}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=CAL_R}
C {ipin.sym} -600 -30 0 0 {name=p10 lab=TRIM_R4}
C {ipin.sym} -600 0 0 0 {name=p11 lab=TRIM_R3}
C {ipin.sym} -600 30 0 0 {name=p12 lab=TRIM_R2}
C {ipin.sym} -600 60 0 0 {name=p13 lab=TRIM_R1}
C {ipin.sym} -600 90 0 0 {name=p14 lab=TRIM_R0}
C {opin.sym} -450 -300 0 0 {name=p15 lab=CALV}
C {opin.sym} -450 -270 0 0 {name=p16 lab=TRIM4}
C {opin.sym} -450 -240 0 0 {name=p17 lab=TRIM3}
C {opin.sym} -450 -210 0 0 {name=p18 lab=TRIM2}
C {opin.sym} -450 -180 0 0 {name=p19 lab=TRIM1}
C {opin.sym} -450 -150 0 0 {name=p20 lab=TRIM0}
C {opin.sym} -450 -120 0 0 {name=p21 lab=CLK_R}
C {opin.sym} -450 -90 0 0 {name=p22 lab=DEC_R}
C {opin.sym} -450 -60 0 0 {name=p23 lab=RSTN_R}
C {lvlshift_nand2.sym} 0 0 0 0 {name=xrel}
C {lab_pin.sym} -100 -40 0 0 {name=l1 lab=VBAT}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -100 20 0 0 {name=l4 lab=READY}
C {lab_pin.sym} 100 -40 0 1 {name=l5 lab=RELB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MPR l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l6 lab=VBAT}
C {lab_pin.sym} 280 -100 0 0 {name=l7 lab=RELB}
C {lab_pin.sym} 320 -70 0 1 {name=l8 lab=REL}
C {lab_pin.sym} 320 -100 0 1 {name=l9 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=REL}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=RELB}
C {lab_pin.sym} 320 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l13 lab=VSS}
C {lvlshift_up.sym} 0 200 0 0 {name=xup_cal}
C {lab_pin.sym} -100 160 0 0 {name=l14 lab=VBAT}
C {lab_pin.sym} -100 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -100 200 0 0 {name=l16 lab=VOUT}
C {lab_pin.sym} -100 220 0 0 {name=l17 lab=CAL_R}
C {lab_pin.sym} 100 160 0 1 {name=l18 lab=CALB}
C {lvlshift_nor2.sym} 300 200 0 0 {name=xg_cal}
C {lab_pin.sym} 200 160 0 0 {name=l19 lab=VBAT}
C {lab_pin.sym} 200 180 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 200 200 0 0 {name=l21 lab=CALB}
C {lab_pin.sym} 200 220 0 0 {name=l22 lab=RELB}
C {lab_pin.sym} 400 160 0 1 {name=l23 lab=CALV}
C {lvlshift_up.sym} 0 350 0 0 {name=xup_trim4}
C {lab_pin.sym} -100 310 0 0 {name=l24 lab=VBAT}
C {lab_pin.sym} -100 330 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -100 350 0 0 {name=l26 lab=VOUT}
C {lab_pin.sym} -100 370 0 0 {name=l27 lab=TRIM_R4}
C {lab_pin.sym} 100 310 0 1 {name=l28 lab=TRIMB4}
C {lvlshift_nand2.sym} 300 350 0 0 {name=xg_trim4}
C {lab_pin.sym} 200 310 0 0 {name=l29 lab=VBAT}
C {lab_pin.sym} 200 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 200 350 0 0 {name=l31 lab=TRIMB4}
C {lab_pin.sym} 200 370 0 0 {name=l32 lab=REL}
C {lab_pin.sym} 400 310 0 1 {name=l33 lab=TRIM4}
C {lvlshift_up.sym} 0 500 0 0 {name=xup_trim3}
C {lab_pin.sym} -100 460 0 0 {name=l34 lab=VBAT}
C {lab_pin.sym} -100 480 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -100 500 0 0 {name=l36 lab=VOUT}
C {lab_pin.sym} -100 520 0 0 {name=l37 lab=TRIM_R3}
C {lab_pin.sym} 100 460 0 1 {name=l38 lab=TRIMB3}
C {lvlshift_nor2.sym} 300 500 0 0 {name=xg_trim3}
C {lab_pin.sym} 200 460 0 0 {name=l39 lab=VBAT}
C {lab_pin.sym} 200 480 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 200 500 0 0 {name=l41 lab=TRIMB3}
C {lab_pin.sym} 200 520 0 0 {name=l42 lab=RELB}
C {lab_pin.sym} 400 460 0 1 {name=l43 lab=TRIM3}
C {lvlshift_up.sym} 0 650 0 0 {name=xup_trim2}
C {lab_pin.sym} -100 610 0 0 {name=l44 lab=VBAT}
C {lab_pin.sym} -100 630 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} -100 650 0 0 {name=l46 lab=VOUT}
C {lab_pin.sym} -100 670 0 0 {name=l47 lab=TRIM_R2}
C {lab_pin.sym} 100 610 0 1 {name=l48 lab=TRIMB2}
C {lvlshift_nor2.sym} 300 650 0 0 {name=xg_trim2}
C {lab_pin.sym} 200 610 0 0 {name=l49 lab=VBAT}
C {lab_pin.sym} 200 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 200 650 0 0 {name=l51 lab=TRIMB2}
C {lab_pin.sym} 200 670 0 0 {name=l52 lab=RELB}
C {lab_pin.sym} 400 610 0 1 {name=l53 lab=TRIM2}
C {lvlshift_up.sym} 0 800 0 0 {name=xup_trim1}
C {lab_pin.sym} -100 760 0 0 {name=l54 lab=VBAT}
C {lab_pin.sym} -100 780 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} -100 800 0 0 {name=l56 lab=VOUT}
C {lab_pin.sym} -100 820 0 0 {name=l57 lab=TRIM_R1}
C {lab_pin.sym} 100 760 0 1 {name=l58 lab=TRIMB1}
C {lvlshift_nor2.sym} 300 800 0 0 {name=xg_trim1}
C {lab_pin.sym} 200 760 0 0 {name=l59 lab=VBAT}
C {lab_pin.sym} 200 780 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 200 800 0 0 {name=l61 lab=TRIMB1}
C {lab_pin.sym} 200 820 0 0 {name=l62 lab=RELB}
C {lab_pin.sym} 400 760 0 1 {name=l63 lab=TRIM1}
C {lvlshift_up.sym} 0 950 0 0 {name=xup_trim0}
C {lab_pin.sym} -100 910 0 0 {name=l64 lab=VBAT}
C {lab_pin.sym} -100 930 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} -100 950 0 0 {name=l66 lab=VOUT}
C {lab_pin.sym} -100 970 0 0 {name=l67 lab=TRIM_R0}
C {lab_pin.sym} 100 910 0 1 {name=l68 lab=TRIMB0}
C {lvlshift_nor2.sym} 300 950 0 0 {name=xg_trim0}
C {lab_pin.sym} 200 910 0 0 {name=l69 lab=VBAT}
C {lab_pin.sym} 200 930 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 200 950 0 0 {name=l71 lab=TRIMB0}
C {lab_pin.sym} 200 970 0 0 {name=l72 lab=RELB}
C {lab_pin.sym} 400 910 0 1 {name=l73 lab=TRIM0}
C {lvlshift_down.sym} 700 200 0 0 {name=xdn_clk}
C {lab_pin.sym} 600 160 0 0 {name=l74 lab=VBAT}
C {lab_pin.sym} 600 180 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 600 200 0 0 {name=l76 lab=VOUT}
C {lab_pin.sym} 600 220 0 0 {name=l74b lab=CLK}
C {lab_pin.sym} 800 160 0 1 {name=l77 lab=CLK_R}
C {lvlshift_down.sym} 700 350 0 0 {name=xdn_dec}
C {lab_pin.sym} 600 310 0 0 {name=l78 lab=VBAT}
C {lab_pin.sym} 600 330 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 600 350 0 0 {name=l80 lab=VOUT}
C {lab_pin.sym} 600 370 0 0 {name=l78b lab=DEC}
C {lab_pin.sym} 800 310 0 1 {name=l81 lab=DEC_R}
C {lvlshift_down.sym} 700 500 0 0 {name=xdn_rst}
C {lab_pin.sym} 600 460 0 0 {name=l82 lab=VBAT}
C {lab_pin.sym} 600 480 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 600 500 0 0 {name=l84 lab=VOUT}
C {lab_pin.sym} 600 520 0 0 {name=l82b lab=REL}
C {lab_pin.sym} 800 460 0 1 {name=l85 lab=RSTN_R}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 700 0 0 {name=MBLEED l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l86 lab=VOUT}
C {lab_pin.sym} 680 700 0 0 {name=l87 lab=BLEED_R}
C {lab_pin.sym} 720 730 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 720 700 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l90 lab=RELB}
C {lab_pin.sym} 1100 230 0 0 {name=l91 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l92 lab=REL}
C {lab_pin.sym} 1200 230 0 0 {name=l93 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l94 lab=CALV}
C {lab_pin.sym} 1300 230 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 350 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 320 0 0 {name=l96 lab=TRIM4}
C {lab_pin.sym} 1100 380 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 350 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 320 0 0 {name=l98 lab=TRIM3}
C {lab_pin.sym} 1200 380 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 350 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 320 0 0 {name=l100 lab=TRIM2}
C {lab_pin.sym} 1300 380 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 350 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 320 0 0 {name=l102 lab=TRIM1}
C {lab_pin.sym} 1400 380 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 350 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 320 0 0 {name=l104 lab=TRIM0}
C {lab_pin.sym} 1500 380 0 0 {name=l105 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 500 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 470 0 0 {name=l106 lab=CLK_R}
C {lab_pin.sym} 1100 530 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l108 lab=DEC_R}
C {lab_pin.sym} 1200 530 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 500 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l110 lab=RSTN_R}
C {lab_pin.sym} 1300 530 0 0 {name=l111 lab=VSS}
