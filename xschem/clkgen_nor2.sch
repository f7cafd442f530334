v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p51 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p52 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p53 lab=A}
C {ipin.sym} -300 -110 0 0 {name=p54 lab=B}
C {opin.sym} -300 -80 0 0 {name=p55 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 20 -130 0 1 {name=l58 lab=X}
C {lab_pin.sym} -20 -160 0 0 {name=l59 lab=A}
C {lab_pin.sym} 20 -160 0 1 {name=l60 lab=VDD}
T {series pair, twice the width} 40 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l61 lab=X}
C {lab_pin.sym} 20 -30 0 1 {name=l62 lab=Y}
C {lab_pin.sym} -20 -60 0 0 {name=l63 lab=B}
C {lab_pin.sym} 20 -60 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l65 lab=Y}
C {lab_pin.sym} 20 90 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l67 lab=A}
C {lab_pin.sym} 20 60 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 60 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l69 lab=Y}
C {lab_pin.sym} 170 90 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 130 60 0 0 {name=l71 lab=B}
C {lab_pin.sym} 170 60 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l73 lab=Y}
C {lab_pin.sym} 300 30 0 0 {name=l74 lab=VSS}
