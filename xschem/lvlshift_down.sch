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
C {opin.sym} -400 -280 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VBAT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VBAT}
T {complement on the cell} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNI l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=OUTB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VOUT}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VOUT}
T {cross-coupled pair on the rail. No rail pmos gate sees a cell-level signal} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {pulled down by cell-level gates, so it switches at any rail} 940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=OUTB}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VOUT}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=OUTB}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
