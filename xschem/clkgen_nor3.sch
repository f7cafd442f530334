v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p74 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p75 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p76 lab=A}
C {ipin.sym} -300 -110 0 0 {name=p77 lab=B}
C {ipin.sym} -300 -80 0 0 {name=p78 lab=C}
C {opin.sym} -300 -50 0 0 {name=p79 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=M1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 20 -230 0 1 {name=l82 lab=X1}
C {lab_pin.sym} -20 -260 0 0 {name=l83 lab=A}
C {lab_pin.sym} 20 -260 0 1 {name=l84 lab=VDD}
T {three in series, three times the width} 40 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M2 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l85 lab=X1}
C {lab_pin.sym} 20 -130 0 1 {name=l86 lab=X2}
C {lab_pin.sym} -20 -160 0 0 {name=l87 lab=B}
C {lab_pin.sym} 20 -160 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M3 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l89 lab=X2}
C {lab_pin.sym} 20 -30 0 1 {name=l90 lab=Y}
C {lab_pin.sym} -20 -60 0 0 {name=l91 lab=C}
C {lab_pin.sym} 20 -60 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l93 lab=Y}
C {lab_pin.sym} 20 90 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l95 lab=A}
C {lab_pin.sym} 20 60 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 60 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l97 lab=Y}
C {lab_pin.sym} 170 90 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 130 60 0 0 {name=l99 lab=B}
C {lab_pin.sym} 170 60 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l101 lab=Y}
C {lab_pin.sym} 320 90 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l103 lab=C}
C {lab_pin.sym} 320 60 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 450 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 450 -30 0 0 {name=l105 lab=Y}
C {lab_pin.sym} 450 30 0 0 {name=l106 lab=VSS}
