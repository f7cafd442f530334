v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p14 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p15 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p16 lab=A}
C {opin.sym} -300 -110 0 0 {name=p17 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M1 l=4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l20 lab=Y}
C {lab_pin.sym} -20 -60 0 0 {name=l21 lab=A}
C {lab_pin.sym} 20 -60 0 1 {name=l22 lab=VDD}
T {long devices, PMOS 2.4 times wider for a mid-rail trip point, keep the crowbar current of the slow RC edge} 40 -70 0 0 0.15 0.15 {}
T {to about 1 uA at 8 M edges per second} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 20 90 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l25 lab=A}
C {lab_pin.sym} 20 60 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 -30 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 150 30 0 0 {name=l28 lab=VSS}
