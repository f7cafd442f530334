v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Series pmos 2u / 0.5u and nmos 0.5u / 0.6u,
full VBAT on every gate. CAL_R to CALV in 0.8 ns (rise)
and 3.3 ns (fall) into 30 fF at ss_cold, 2.6 V.} -160 -330 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=A}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=B}
C {opin.sym} -300 -180 0 0 {name=p5 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPA l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VBAT}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VBAT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPB l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNA l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=VSS}
