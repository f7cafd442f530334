v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=D}
C {ipin.sym} -300 -110 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=R}
C {opin.sym} -300 -50 0 0 {name=p5 lab=Q}
C {opin.sym} -300 -20 0 0 {name=p6 lab=QB}
T {Rising-edge master-slave flop with transmission gates, reset high clears Q} -300 20 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 0 100 0 0 {name=x1}
C {lab_pin.sym} -40 100 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -40 120 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -40 140 0 0 {name=l10 lab=CK}
C {lab_pin.sym} -40 160 0 0 {name=l11 lab=CKN}
C {clkgen_inv.sym} 200 100 0 0 {name=x2}
C {lab_pin.sym} 160 100 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 160 120 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 160 140 0 0 {name=l14 lab=CKN}
C {lab_pin.sym} 160 160 0 0 {name=l15 lab=CKI}
C {clkgen_inv.sym} 400 100 0 0 {name=x7}
C {lab_pin.sym} 360 100 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 360 120 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 360 140 0 0 {name=l18 lab=R}
C {lab_pin.sym} 360 160 0 0 {name=l19 lab=RN}
T {Master: open while CK is low. Reset forces MB high, so Q stays low when reset falls with CK high} -300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l20 lab=M}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=D}
C {lab_pin.sym} -20 320 0 0 {name=l22 lab=CKN}
C {lab_pin.sym} 20 320 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 320 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 290 0 1 {name=l24 lab=D}
C {lab_pin.sym} 170 350 0 1 {name=l25 lab=M}
C {lab_pin.sym} 130 320 0 0 {name=l26 lab=CKI}
C {lab_pin.sym} 170 320 0 1 {name=l27 lab=VDD}
C {clkgen_nand2.sym} 300 300 0 0 {name=x3}
C {lab_pin.sym} 260 300 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 260 320 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 260 340 0 0 {name=l30 lab=M}
C {lab_pin.sym} 260 360 0 0 {name=l31 lab=RN}
C {lab_pin.sym} 260 380 0 0 {name=l32 lab=MB}
C {clkgen_inv.sym} 500 300 0 0 {name=x4}
C {lab_pin.sym} 460 300 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 460 320 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 460 340 0 0 {name=l35 lab=MB}
C {lab_pin.sym} 460 360 0 0 {name=l36 lab=MF}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 320 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 290 0 1 {name=l37 lab=M}
C {lab_pin.sym} 670 350 0 1 {name=l38 lab=MF}
C {lab_pin.sym} 630 320 0 0 {name=l39 lab=CKI}
C {lab_pin.sym} 670 320 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l41 lab=MF}
C {lab_pin.sym} 820 350 0 1 {name=l42 lab=M}
C {lab_pin.sym} 780 320 0 0 {name=l43 lab=CKN}
C {lab_pin.sym} 820 320 0 1 {name=l44 lab=VDD}
T {Slave: open while CK is high} -300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l45 lab=S}
C {lab_pin.sym} 20 550 0 1 {name=l46 lab=MB}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=CKI}
C {lab_pin.sym} 20 520 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 520 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 490 0 1 {name=l49 lab=MB}
C {lab_pin.sym} 170 550 0 1 {name=l50 lab=S}
C {lab_pin.sym} 130 520 0 0 {name=l51 lab=CKN}
C {lab_pin.sym} 170 520 0 1 {name=l52 lab=VDD}
C {clkgen_nor2.sym} 300 500 0 0 {name=x5}
C {lab_pin.sym} 260 500 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 260 520 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 260 540 0 0 {name=l55 lab=S}
C {lab_pin.sym} 260 560 0 0 {name=l56 lab=R}
C {lab_pin.sym} 260 580 0 0 {name=l57 lab=Q}
C {clkgen_inv.sym} 500 500 0 0 {name=x6}
C {lab_pin.sym} 460 500 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 460 520 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 460 540 0 0 {name=l60 lab=Q}
C {lab_pin.sym} 460 560 0 0 {name=l61 lab=QB}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 520 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 490 0 1 {name=l62 lab=S}
C {lab_pin.sym} 670 550 0 1 {name=l63 lab=QB}
C {lab_pin.sym} 630 520 0 0 {name=l64 lab=CKN}
C {lab_pin.sym} 670 520 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l66 lab=QB}
C {lab_pin.sym} 820 550 0 1 {name=l67 lab=S}
C {lab_pin.sym} 780 520 0 0 {name=l68 lab=CKI}
C {lab_pin.sym} 820 520 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1000 320 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l70 lab=M}
C {lab_pin.sym} 1000 350 0 0 {name=l71 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 520 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l72 lab=S}
C {lab_pin.sym} 1000 550 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 520 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 1100 550 0 0 {name=l75 lab=VSS}
