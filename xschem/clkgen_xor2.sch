v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p106 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p107 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p108 lab=A}
C {ipin.sym} -300 -110 0 0 {name=p109 lab=B}
C {opin.sym} -300 -80 0 0 {name=p110 lab=Y}
T {XOR of four NAND gates} -300 -20 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -40 0 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} -40 20 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} -40 40 0 0 {name=l114 lab=A}
C {lab_pin.sym} -40 60 0 0 {name=l115 lab=B}
C {lab_pin.sym} -40 80 0 0 {name=l116 lab=N1}
C {clkgen_nand2.sym} 200 0 0 0 {name=x2}
C {lab_pin.sym} 160 0 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 160 20 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 160 40 0 0 {name=l119 lab=A}
C {lab_pin.sym} 160 60 0 0 {name=l120 lab=N1}
C {lab_pin.sym} 160 80 0 0 {name=l121 lab=N2}
C {clkgen_nand2.sym} 400 0 0 0 {name=x3}
C {lab_pin.sym} 360 0 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 360 20 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 360 40 0 0 {name=l124 lab=B}
C {lab_pin.sym} 360 60 0 0 {name=l125 lab=N1}
C {lab_pin.sym} 360 80 0 0 {name=l126 lab=N3}
C {clkgen_nand2.sym} 600 0 0 0 {name=x4}
C {lab_pin.sym} 560 0 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 560 20 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 560 40 0 0 {name=l129 lab=N2}
C {lab_pin.sym} 560 60 0 0 {name=l130 lab=N3}
C {lab_pin.sym} 560 80 0 0 {name=l131 lab=Y}
