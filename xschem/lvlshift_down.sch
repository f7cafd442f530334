v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First stage: gate at VBAT, so nmos L 0.6u and pmos L 0.5u.
The pmos has only the rail as gate drive (1.078 V at ss_cold),
so it is 4x wider than the nmos, which sees the full VBAT.} -160 -360 0 0 0.2 0.2 {}
T {Second stage: gate at the rail only, minimum L.
CLK_R edges under 1 ns into 10 fF at ss_cold, 1.078 V.} 240 -360 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -210 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=VOUT}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MN2 l=1u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 320 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 500 -70 0 0 {name=l18 lab=VSS}
