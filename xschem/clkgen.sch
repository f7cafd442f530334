v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=VBAT}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=DEC}
C {ipin.sym} -600 -250 0 0 {name=p5 lab=CALV}
C {ipin.sym} -600 -220 0 0 {name=p6 lab=BIASOK}
C {opin.sym} -600 -190 0 0 {name=p7 lab=EVAL}
C {opin.sym} -600 -160 0 0 {name=p8 lab=READY}
C {opin.sym} -600 -130 0 0 {name=p9 lab=G1}
C {opin.sym} -600 -100 0 0 {name=p10 lab=G2}
C {opin.sym} -600 -70 0 0 {name=p11 lab=G3}
C {opin.sym} -600 -40 0 0 {name=p12 lab=G4}
T {Run and reset. Control state is held reset while EN or BIASOK is low} 0 -120 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 0 0 0 0 {name=xrst}
C {lab_pin.sym} -40 0 0 0 {name=l14 lab=VBAT}
C {lab_pin.sym} -40 20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -40 40 0 0 {name=l16 lab=EN}
C {lab_pin.sym} -40 60 0 0 {name=l17 lab=BIASOK}
C {lab_pin.sym} -40 80 0 0 {name=l18 lab=RST}
C {clkgen_inv.sym} 200 0 0 0 {name=xrun}
C {lab_pin.sym} 160 0 0 0 {name=l19 lab=VBAT}
C {lab_pin.sym} 160 20 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 160 40 0 0 {name=l21 lab=RST}
C {lab_pin.sym} 160 60 0 0 {name=l22 lab=RUN}
T {Edge detector. EVAL is high for the RC delay (about 25 ns at tt) after each CLK edge} 400 -120 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 400 0 0 0 {name=xck1}
C {lab_pin.sym} 360 0 0 0 {name=l23 lab=VBAT}
C {lab_pin.sym} 360 20 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 360 40 0 0 {name=l25 lab=CLK}
C {lab_pin.sym} 360 60 0 0 {name=l26 lab=CKN}
C {clkgen_inv.sym} 600 0 0 0 {name=xck2}
C {lab_pin.sym} 560 0 0 0 {name=l27 lab=VBAT}
C {lab_pin.sym} 560 20 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 560 40 0 0 {name=l29 lab=CKN}
C {lab_pin.sym} 560 60 0 0 {name=l30 lab=CKI}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R1 model=rhigh w=0.5e-6 l=38e-6 m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l31 lab=CKI}
C {lab_pin.sym} 800 30 0 0 {name=l32 lab=CKR}
T {105 kohm, with C1 sets the EVAL width} 820 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l33 lab=CKR}
C {lab_pin.sym} 900 130 0 0 {name=l34 lab=VSS}
T {216 fF} 920 90 0 0 0.15 0.15 {}
C {clkgen_invlong.sym} 1000 0 0 0 {name=xck3}
C {lab_pin.sym} 960 0 0 0 {name=l35 lab=VBAT}
C {lab_pin.sym} 960 20 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 960 40 0 0 {name=l37 lab=CKR}
C {lab_pin.sym} 960 60 0 0 {name=l38 lab=CKDN}
C {clkgen_inv.sym} 1200 0 0 0 {name=xck4}
C {lab_pin.sym} 1160 0 0 0 {name=l39 lab=VBAT}
C {lab_pin.sym} 1160 20 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1160 40 0 0 {name=l41 lab=CKDN}
C {lab_pin.sym} 1160 60 0 0 {name=l42 lab=CKD}
C {clkgen_xor2.sym} 1400 0 0 0 {name=xedge}
C {lab_pin.sym} 1360 0 0 0 {name=l43 lab=VBAT}
C {lab_pin.sym} 1360 20 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1360 40 0 0 {name=l45 lab=CKI}
C {lab_pin.sym} 1360 60 0 0 {name=l46 lab=CKD}
C {lab_pin.sym} 1360 80 0 0 {name=l47 lab=EDGE}
C {clkgen_nand2.sym} 1600 0 0 0 {name=xev1}
C {lab_pin.sym} 1560 0 0 0 {name=l48 lab=VBAT}
C {lab_pin.sym} 1560 20 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1560 40 0 0 {name=l50 lab=EDGE}
C {lab_pin.sym} 1560 60 0 0 {name=l51 lab=RUN}
C {lab_pin.sym} 1560 80 0 0 {name=l52 lab=EVALN}
C {clkgen_invx4.sym} 1800 0 0 0 {name=xev2}
C {lab_pin.sym} 1760 0 0 0 {name=l53 lab=VBAT}
C {lab_pin.sym} 1760 20 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1760 40 0 0 {name=l55 lab=EVALN}
C {lab_pin.sym} 1760 60 0 0 {name=l56 lab=EVAL}
T {Blanking. Nothing fires and READY stays reset until two CLK rises after BIASOK} 0 230 0 0 0.2 0.2 {}
C {clkgen_dffr.sym} 0 300 0 0 {name=xb1}
C {lab_pin.sym} -40 300 0 0 {name=l57 lab=VBAT}
C {lab_pin.sym} -40 320 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} -40 340 0 0 {name=l59 lab=VBAT}
C {lab_pin.sym} -40 360 0 0 {name=l60 lab=CKI}
C {lab_pin.sym} -40 380 0 0 {name=l61 lab=RST}
C {lab_pin.sym} -40 400 0 0 {name=l62 lab=B1}
C {lab_pin.sym} -40 420 0 0 {name=l63 lab=B1N}
C {clkgen_dffr.sym} 200 300 0 0 {name=xb2}
C {lab_pin.sym} 160 300 0 0 {name=l64 lab=VBAT}
C {lab_pin.sym} 160 320 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 160 340 0 0 {name=l66 lab=B1}
C {lab_pin.sym} 160 360 0 0 {name=l67 lab=CKI}
C {lab_pin.sym} 160 380 0 0 {name=l68 lab=RST}
C {lab_pin.sym} 160 400 0 0 {name=l69 lab=ALLOW}
C {lab_pin.sym} 160 420 0 0 {name=l70 lab=ALLOWN}
T {CALV resampled at the start of EVAL. The first decision after CALV falls is discarded} 400 230 0 0 0.2 0.2 {}
C {clkgen_dffr.sym} 400 300 0 0 {name=xc1}
C {lab_pin.sym} 360 300 0 0 {name=l71 lab=VBAT}
C {lab_pin.sym} 360 320 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 360 340 0 0 {name=l73 lab=CALV}
C {lab_pin.sym} 360 360 0 0 {name=l74 lab=EVAL}
C {lab_pin.sym} 360 380 0 0 {name=l75 lab=RST}
C {lab_pin.sym} 360 400 0 0 {name=l76 lab=CALS1}
C {lab_pin.sym} 360 420 0 0 {name=l77 lab=CALS1N}
C {clkgen_dffr.sym} 600 300 0 0 {name=xc2}
C {lab_pin.sym} 560 300 0 0 {name=l78 lab=VBAT}
C {lab_pin.sym} 560 320 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 560 340 0 0 {name=l80 lab=CALS1}
C {lab_pin.sym} 560 360 0 0 {name=l81 lab=EVAL}
C {lab_pin.sym} 560 380 0 0 {name=l82 lab=RST}
C {lab_pin.sym} 560 400 0 0 {name=l83 lab=CALS2}
C {lab_pin.sym} 560 420 0 0 {name=l84 lab=CALS2N}
T {READY on two consecutive above decisions, taken at the end of EVAL} 0 530 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 0 600 0 0 {name=xrr}
C {lab_pin.sym} -40 600 0 0 {name=l85 lab=VBAT}
C {lab_pin.sym} -40 620 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} -40 640 0 0 {name=l87 lab=RUN}
C {lab_pin.sym} -40 660 0 0 {name=l88 lab=ALLOW}
C {lab_pin.sym} -40 680 0 0 {name=l89 lab=RRDY}
C {clkgen_inv.sym} 200 600 0 0 {name=xdi}
C {lab_pin.sym} 160 600 0 0 {name=l90 lab=VBAT}
C {lab_pin.sym} 160 620 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 160 640 0 0 {name=l92 lab=DEC}
C {lab_pin.sym} 160 660 0 0 {name=l93 lab=DECN}
C {clkgen_dffr.sym} 400 600 0 0 {name=xfa}
C {lab_pin.sym} 360 600 0 0 {name=l94 lab=VBAT}
C {lab_pin.sym} 360 620 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 360 640 0 0 {name=l96 lab=DECN}
C {lab_pin.sym} 360 660 0 0 {name=l97 lab=EVALN}
C {lab_pin.sym} 360 680 0 0 {name=l98 lab=RRDY}
C {lab_pin.sym} 360 700 0 0 {name=l99 lab=ABOVE}
C {lab_pin.sym} 360 720 0 0 {name=l100 lab=ABOVEN}
C {clkgen_nand2.sym} 600 600 0 0 {name=xr1}
C {lab_pin.sym} 560 600 0 0 {name=l101 lab=VBAT}
C {lab_pin.sym} 560 620 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 560 640 0 0 {name=l103 lab=ABOVE}
C {lab_pin.sym} 560 660 0 0 {name=l104 lab=DECN}
C {lab_pin.sym} 560 680 0 0 {name=l105 lab=NTWO}
C {clkgen_nand2.sym} 800 600 0 0 {name=xr2}
C {lab_pin.sym} 760 600 0 0 {name=l106 lab=VBAT}
C {lab_pin.sym} 760 620 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 760 640 0 0 {name=l108 lab=NTWO}
C {lab_pin.sym} 760 660 0 0 {name=l109 lab=READYN}
C {lab_pin.sym} 760 680 0 0 {name=l110 lab=RDYD}
C {clkgen_dffr.sym} 1000 600 0 0 {name=xfr}
C {lab_pin.sym} 960 600 0 0 {name=l111 lab=VBAT}
C {lab_pin.sym} 960 620 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 960 640 0 0 {name=l113 lab=RDYD}
C {lab_pin.sym} 960 660 0 0 {name=l114 lab=EVALN}
C {lab_pin.sym} 960 680 0 0 {name=l115 lab=RRDY}
C {lab_pin.sym} 960 700 0 0 {name=l116 lab=READYQ}
C {lab_pin.sym} 960 720 0 0 {name=l117 lab=READYN}
C {clkgen_inv.sym} 1200 600 0 0 {name=xro}
C {lab_pin.sym} 1160 600 0 0 {name=l118 lab=VBAT}
C {lab_pin.sym} 1160 620 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1160 640 0 0 {name=l120 lab=READYN}
C {lab_pin.sym} 1160 660 0 0 {name=l121 lab=READY}
T {Fire. A below decision flips the phase, once blanking is over and CALV has been low for two edges} 0 830 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 0 900 0 0 {name=xf1}
C {lab_pin.sym} -40 900 0 0 {name=l122 lab=VBAT}
C {lab_pin.sym} -40 920 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} -40 940 0 0 {name=l124 lab=DEC}
C {lab_pin.sym} -40 960 0 0 {name=l125 lab=ALLOW}
C {lab_pin.sym} -40 980 0 0 {name=l126 lab=NDA}
C {clkgen_nor3.sym} 200 900 0 0 {name=xf2}
C {lab_pin.sym} 160 900 0 0 {name=l127 lab=VBAT}
C {lab_pin.sym} 160 920 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 160 940 0 0 {name=l129 lab=NDA}
C {lab_pin.sym} 160 960 0 0 {name=l130 lab=CALS1}
C {lab_pin.sym} 160 980 0 0 {name=l131 lab=CALS2}
C {lab_pin.sym} 160 1000 0 0 {name=l132 lab=TOG}
C {clkgen_xor2.sym} 400 900 0 0 {name=xf3}
C {lab_pin.sym} 360 900 0 0 {name=l133 lab=VBAT}
C {lab_pin.sym} 360 920 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 360 940 0 0 {name=l135 lab=PHASE}
C {lab_pin.sym} 360 960 0 0 {name=l136 lab=TOG}
C {lab_pin.sym} 360 980 0 0 {name=l137 lab=PHD}
C {clkgen_dffr.sym} 600 900 0 0 {name=xfp}
C {lab_pin.sym} 560 900 0 0 {name=l138 lab=VBAT}
C {lab_pin.sym} 560 920 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 560 940 0 0 {name=l140 lab=PHD}
C {lab_pin.sym} 560 960 0 0 {name=l141 lab=EVALN}
C {lab_pin.sym} 560 980 0 0 {name=l142 lab=RST}
C {lab_pin.sym} 560 1000 0 0 {name=l143 lab=PHASE}
C {lab_pin.sym} 560 1020 0 0 {name=l144 lab=PHASEN}
T {Non-overlap. Each state waits until the other state's switch gates are sensed off, then three gate delays} 0 1130 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 0 1200 0 0 {name=xa1}
C {lab_pin.sym} -40 1200 0 0 {name=l145 lab=VBAT}
C {lab_pin.sym} -40 1220 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} -40 1240 0 0 {name=l147 lab=ALLOW}
C {lab_pin.sym} -40 1260 0 0 {name=l148 lab=PHASEN}
C {lab_pin.sym} -40 1280 0 0 {name=l149 lab=NAIN}
C {clkgen_nand2.sym} 200 1200 0 0 {name=xbn}
C {lab_pin.sym} 160 1200 0 0 {name=l150 lab=VBAT}
C {lab_pin.sym} 160 1220 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 160 1240 0 0 {name=l152 lab=ALLOW}
C {lab_pin.sym} 160 1260 0 0 {name=l153 lab=PHASE}
C {lab_pin.sym} 160 1280 0 0 {name=l154 lab=NBIN}
C {clkgen_nor2.sym} 400 1200 0 0 {name=xa2}
C {lab_pin.sym} 360 1200 0 0 {name=l155 lab=VBAT}
C {lab_pin.sym} 360 1220 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 360 1240 0 0 {name=l157 lab=NAIN}
C {lab_pin.sym} 360 1260 0 0 {name=l158 lab=BBUSY}
C {lab_pin.sym} 360 1280 0 0 {name=l159 lab=AON}
C {clkgen_nor2.sym} 600 1200 0 0 {name=xb2n}
C {lab_pin.sym} 560 1200 0 0 {name=l160 lab=VBAT}
C {lab_pin.sym} 560 1220 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 560 1240 0 0 {name=l162 lab=NBIN}
C {lab_pin.sym} 560 1260 0 0 {name=l163 lab=ABUSY}
C {lab_pin.sym} 560 1280 0 0 {name=l164 lab=BON}
C {clkgen_nor2.sym} 800 1200 0 0 {name=xs1}
C {lab_pin.sym} 760 1200 0 0 {name=l165 lab=VBAT}
C {lab_pin.sym} 760 1220 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 760 1240 0 0 {name=l167 lab=G3}
C {lab_pin.sym} 760 1260 0 0 {name=l168 lab=G4}
C {lab_pin.sym} 760 1280 0 0 {name=l169 lab=BOFF}
C {clkgen_inv.sym} 1000 1200 0 0 {name=xs2}
C {lab_pin.sym} 960 1200 0 0 {name=l170 lab=VBAT}
C {lab_pin.sym} 960 1220 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 960 1240 0 0 {name=l172 lab=BOFF}
C {lab_pin.sym} 960 1260 0 0 {name=l173 lab=BS1}
C {clkgen_invlong.sym} 1200 1200 0 0 {name=xs3}
C {lab_pin.sym} 1160 1200 0 0 {name=l174 lab=VBAT}
C {lab_pin.sym} 1160 1220 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1160 1240 0 0 {name=l176 lab=BS1}
C {lab_pin.sym} 1160 1260 0 0 {name=l177 lab=BS2}
C {clkgen_inv.sym} 1400 1200 0 0 {name=xs4}
C {lab_pin.sym} 1360 1200 0 0 {name=l178 lab=VBAT}
C {lab_pin.sym} 1360 1220 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1360 1240 0 0 {name=l180 lab=BS2}
C {lab_pin.sym} 1360 1260 0 0 {name=l181 lab=BBUSY}
C {clkgen_invhi.sym} 800 1400 0 0 {name=xs5}
C {lab_pin.sym} 760 1400 0 0 {name=l182 lab=VBAT}
C {lab_pin.sym} 760 1420 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 760 1440 0 0 {name=l184 lab=G1}
C {lab_pin.sym} 760 1460 0 0 {name=l185 lab=G1N}
C {clkgen_nor2.sym} 1000 1400 0 0 {name=xs6}
C {lab_pin.sym} 960 1400 0 0 {name=l186 lab=VBAT}
C {lab_pin.sym} 960 1420 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 960 1440 0 0 {name=l188 lab=G1N}
C {lab_pin.sym} 960 1460 0 0 {name=l189 lab=G2}
C {lab_pin.sym} 960 1480 0 0 {name=l190 lab=AOFF}
C {clkgen_inv.sym} 1200 1400 0 0 {name=xs7}
C {lab_pin.sym} 1160 1400 0 0 {name=l191 lab=VBAT}
C {lab_pin.sym} 1160 1420 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 1160 1440 0 0 {name=l193 lab=AOFF}
C {lab_pin.sym} 1160 1460 0 0 {name=l194 lab=AS1}
C {clkgen_invlong.sym} 1400 1400 0 0 {name=xs8}
C {lab_pin.sym} 1360 1400 0 0 {name=l195 lab=VBAT}
C {lab_pin.sym} 1360 1420 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 1360 1440 0 0 {name=l197 lab=AS1}
C {lab_pin.sym} 1360 1460 0 0 {name=l198 lab=AS2}
C {clkgen_inv.sym} 1600 1400 0 0 {name=xs9}
C {lab_pin.sym} 1560 1400 0 0 {name=l199 lab=VBAT}
C {lab_pin.sym} 1560 1420 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 1560 1440 0 0 {name=l201 lab=AS2}
C {lab_pin.sym} 1560 1460 0 0 {name=l202 lab=ABUSY}
T {Switch drivers. In state B, G3 waits until G4 is sensed high, so CB is on ground before CT meets the rail} 0 1530 0 0 0.2 0.2 {}
C {clkgen_invx4.sym} 0 1600 0 0 {name=xd1}
C {lab_pin.sym} -40 1600 0 0 {name=l203 lab=VBAT}
C {lab_pin.sym} -40 1620 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} -40 1640 0 0 {name=l205 lab=AON}
C {lab_pin.sym} -40 1660 0 0 {name=l206 lab=G1}
C {clkgen_inv.sym} 200 1600 0 0 {name=xd2}
C {lab_pin.sym} 160 1600 0 0 {name=l207 lab=VBAT}
C {lab_pin.sym} 160 1620 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 160 1640 0 0 {name=l209 lab=AON}
C {lab_pin.sym} 160 1660 0 0 {name=l210 lab=AONN}
C {clkgen_invx4.sym} 400 1600 0 0 {name=xd3}
C {lab_pin.sym} 360 1600 0 0 {name=l211 lab=VBAT}
C {lab_pin.sym} 360 1620 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 360 1640 0 0 {name=l213 lab=AONN}
C {lab_pin.sym} 360 1660 0 0 {name=l214 lab=G2}
C {clkgen_inv.sym} 600 1600 0 0 {name=xd5}
C {lab_pin.sym} 560 1600 0 0 {name=l215 lab=VBAT}
C {lab_pin.sym} 560 1620 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 560 1640 0 0 {name=l217 lab=BON}
C {lab_pin.sym} 560 1660 0 0 {name=l218 lab=BONN}
C {clkgen_invx4.sym} 800 1600 0 0 {name=xd6}
C {lab_pin.sym} 760 1600 0 0 {name=l219 lab=VBAT}
C {lab_pin.sym} 760 1620 0 0 {name=l220 lab=VSS}
C {lab_pin.sym} 760 1640 0 0 {name=l221 lab=BONN}
C {lab_pin.sym} 760 1660 0 0 {name=l222 lab=G4}
C {clkgen_inv.sym} 1000 1600 0 0 {name=xd7}
C {lab_pin.sym} 960 1600 0 0 {name=l223 lab=VBAT}
C {lab_pin.sym} 960 1620 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 960 1640 0 0 {name=l225 lab=G4}
C {lab_pin.sym} 960 1660 0 0 {name=l226 lab=G4N}
C {clkgen_nor2.sym} 1200 1600 0 0 {name=xd8}
C {lab_pin.sym} 1160 1600 0 0 {name=l227 lab=VBAT}
C {lab_pin.sym} 1160 1620 0 0 {name=l228 lab=VSS}
C {lab_pin.sym} 1160 1640 0 0 {name=l229 lab=BONN}
C {lab_pin.sym} 1160 1660 0 0 {name=l230 lab=G4N}
C {lab_pin.sym} 1160 1680 0 0 {name=l231 lab=B3ON}
C {clkgen_inv.sym} 1400 1600 0 0 {name=xd9}
C {lab_pin.sym} 1360 1600 0 0 {name=l232 lab=VBAT}
C {lab_pin.sym} 1360 1620 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1360 1640 0 0 {name=l234 lab=B3ON}
C {lab_pin.sym} 1360 1660 0 0 {name=l235 lab=B3N}
C {clkgen_invx4.sym} 1600 1600 0 0 {name=xd10}
C {lab_pin.sym} 1560 1600 0 0 {name=l236 lab=VBAT}
C {lab_pin.sym} 1560 1620 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 1560 1640 0 0 {name=l238 lab=B3N}
C {lab_pin.sym} 1560 1660 0 0 {name=l239 lab=G3}
T {Estimated wire loads} 0 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1900 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l240 lab=EVAL}
C {lab_pin.sym} 0 1930 0 0 {name=l241 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 1900 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 100 1870 0 0 {name=l242 lab=CKI}
C {lab_pin.sym} 100 1930 0 0 {name=l243 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1900 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1870 0 0 {name=l244 lab=EVALN}
C {lab_pin.sym} 200 1930 0 0 {name=l245 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1900 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1870 0 0 {name=l246 lab=DEC}
C {lab_pin.sym} 300 1930 0 0 {name=l247 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1900 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1870 0 0 {name=l248 lab=ALLOW}
C {lab_pin.sym} 400 1930 0 0 {name=l249 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1900 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 1870 0 0 {name=l250 lab=PHASE}
C {lab_pin.sym} 500 1930 0 0 {name=l251 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1900 0 0 {name=C8 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 600 1870 0 0 {name=l252 lab=RST}
C {lab_pin.sym} 600 1930 0 0 {name=l253 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1900 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 1870 0 0 {name=l254 lab=CKR}
C {lab_pin.sym} 700 1930 0 0 {name=l255 lab=VSS}
T {Dead time: slow inverter into 54 fF, about 5 ns at tt} 1200 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1300 0 0 {name=C10 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l501 lab=BS2}
C {lab_pin.sym} 1300 1330 0 0 {name=l502 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 1500 0 0 {name=C11 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l503 lab=AS2}
C {lab_pin.sym} 1500 1530 0 0 {name=l504 lab=VSS}
