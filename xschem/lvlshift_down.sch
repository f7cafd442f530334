v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Never drive a rail-domain pmos gate from VBAT: a gate above its own well
gives NaN in the PSP capacitance, so the cell-level input only reaches nmos gates.} -160 -420 0 0 0.2 0.2 {}
T {Cross-coupled pmos on the rail, pulled down by nmos with full VBAT drive,
so the pmos stay weak (0.4 V overdrive at 1.078 V) and the nmos always win.} 240 -420 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=IN}
C {opin.sym} -300 -180 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPI l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VBAT}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VBAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNI l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=INB}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=VOUT}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=XB}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=X}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l13 lab=X}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 320 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l17 lab=VOUT}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=X}
C {lab_pin.sym} 520 -170 0 1 {name=l19 lab=XB}
C {lab_pin.sym} 520 -200 0 1 {name=l20 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MN2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l21 lab=XB}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 520 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l24 lab=VSS}
T {Output inverter, 4x wide pmos: CLK_R edges under 1 ns into 10 fF at 1.078 V} 700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=MP3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l25 lab=VOUT}
C {lab_pin.sym} 680 -200 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 720 -170 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 720 -200 0 1 {name=l28 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MN3 l=1u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 680 -100 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 720 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l33 lab=X}
C {lab_pin.sym} 900 -70 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l35 lab=XB}
C {lab_pin.sym} 1000 -70 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -100 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l37 lab=INB}
C {lab_pin.sym} 1100 -70 0 0 {name=l38 lab=VSS}
