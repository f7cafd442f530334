v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Parallel pmos 1u / 0.5u and series nmos 1u / 0.6u,
full VBAT on every gate.} -160 -330 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=A}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=B}
C {opin.sym} -300 -180 0 0 {name=p5 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPA l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VBAT}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VBAT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=VBAT}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=B}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=Y}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=MID}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=VSS}
