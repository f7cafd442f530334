v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail inverter for the complement.
Gate sees only the rail.} -160 -330 0 0 0.2 0.2 {}
T {Pull-downs 5u / 1u (ng 2), gate at the rail only.
50 uA at ss_cold (1.078 V), 5x the keeper.} 240 -330 0 0 0.2 0.2 {}
T {Keepers 0.3u / 2u, gate swings to VBAT.
10 uA at ss_cold, 2.6 V.} 520 -330 0 0 0.2 0.2 {}
T {Wire loads} 780 -330 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=IN}
C {opin.sym} -300 -180 0 0 {name=p5 lab=OUTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPI l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNI l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=INB}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=VBAT}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=OUTB}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MN1 l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l13 lab=OUTB}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 320 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=VBAT}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=OUTB}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MN2 l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 800 -70 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l27 lab=OUTB}
C {lab_pin.sym} 900 -70 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -100 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l29 lab=INB}
C {lab_pin.sym} 1000 -70 0 0 {name=l30 lab=VSS}
