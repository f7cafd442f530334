v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p28 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p29 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p30 lab=A}
C {ipin.sym} -300 -110 0 0 {name=p31 lab=B}
C {opin.sym} -300 -80 0 0 {name=p32 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l35 lab=Y}
C {lab_pin.sym} -20 -60 0 0 {name=l36 lab=A}
C {lab_pin.sym} 20 -60 0 1 {name=l37 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -60 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -90 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 170 -30 0 1 {name=l39 lab=Y}
C {lab_pin.sym} 130 -60 0 0 {name=l40 lab=B}
C {lab_pin.sym} 170 -60 0 1 {name=l41 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l42 lab=Y}
C {lab_pin.sym} 20 90 0 1 {name=l43 lab=X}
C {lab_pin.sym} -20 60 0 0 {name=l44 lab=A}
C {lab_pin.sym} 20 60 0 1 {name=l45 lab=VSS}
T {series pair, twice the width} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l46 lab=X}
C {lab_pin.sym} 20 190 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l48 lab=B}
C {lab_pin.sym} 20 160 0 1 {name=l49 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 300 30 0 0 {name=l51 lab=VSS}
