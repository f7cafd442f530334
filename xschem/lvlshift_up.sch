v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VBAT}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=FORCE}
C {opin.sym} -400 -250 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -220 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VOUT}
T {input inverter on the rail} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNI l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=OUTB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VBAT}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VBAT}
T {weak cross-coupled load, so the rail-level pull-downs win at ss_cold} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN1 l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=OUTB}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {pull-down with only 1.08 V of gate drive at ss_cold} 940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=OUTB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VBAT}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN2 l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MNF l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=FORCE}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {holds OUT low while FORCE is high, whatever the rail} 1840 40 0 0 0.15 0.15 {}
