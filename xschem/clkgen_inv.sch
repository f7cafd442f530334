v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=A}
C {opin.sym} -300 -110 0 0 {name=p3 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=Y}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=VDD}
T {L of 1 um for every logic device, see doc/failures.rst} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 20 90 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l11 lab=A}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 150 30 0 0 {name=l14 lab=VSS}
