v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=D}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=CKB}
C {opin.sym} -400 -250 0 0 {name=p5 lab=Q}
T {Master, open while CK is low} 0 -150 0 0 0.3 0.3 {}
C {clkgen_tg.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -40 20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -40 40 0 0 {name=l3 lab=D}
C {lab_pin.sym} -40 60 0 0 {name=l4 lab=M}
C {lab_pin.sym} -40 80 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} -40 100 0 0 {name=l6 lab=CK}
C {clkgen_inv.sym} 300 0 0 0 {name=x2}
C {lab_pin.sym} 260 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 260 20 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 260 40 0 0 {name=l9 lab=M}
C {lab_pin.sym} 260 60 0 0 {name=l10 lab=MB}
C {clkgen_keep.sym} 600 0 0 0 {name=x3}
C {lab_pin.sym} 560 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 560 20 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 560 40 0 0 {name=l13 lab=MB}
C {lab_pin.sym} 560 60 0 0 {name=l14 lab=M}
T {Slave, open while CK is high} 0 150 0 0 0.3 0.3 {}
C {clkgen_tg.sym} 0 300 0 0 {name=x4}
C {lab_pin.sym} -40 300 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -40 320 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -40 340 0 0 {name=l17 lab=MB}
C {lab_pin.sym} -40 360 0 0 {name=l18 lab=S}
C {lab_pin.sym} -40 380 0 0 {name=l19 lab=CK}
C {lab_pin.sym} -40 400 0 0 {name=l20 lab=CKB}
C {clkgen_inv.sym} 300 300 0 0 {name=x5}
C {lab_pin.sym} 260 300 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 260 320 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 260 340 0 0 {name=l23 lab=S}
C {lab_pin.sym} 260 360 0 0 {name=l24 lab=Q}
C {clkgen_keep.sym} 600 300 0 0 {name=x6}
C {lab_pin.sym} 560 300 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 560 320 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 560 340 0 0 {name=l27 lab=Q}
C {lab_pin.sym} 560 360 0 0 {name=l28 lab=S}
