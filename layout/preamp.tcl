# Preamplifier and trim DAC layout

# Each row is one generated device of many fingers on a shared diffusion, or a few of
# them, mirror symmetric about x = 0. From the bottom:
#   DAC, five nmos rows of 0.5/7.6 um fingers, each with a dummy finger at both ends:
#     MNB 2, MU3 4, MNB 2 | MU4 8 | MU4 8 | MNB 2, MU3 4, MNB 2 | MU2 2, MU1, MU0, MUF,
#     MU1, MU2 2. The halves of MU4, MU3 and MNB are mirrored about the middle of the
#     lower four rows, those of MU2 and MU1 about x = 0 with MU0 and MUF at the centre,
#     so every bit shares the array's centroid along the rows.
#   Steering switches, one diffusion of twelve fingers whose columns are
#     OUTN U0 OUTP U2 OUTN U4 OUTP U3 OUTN U1 OUTP UF VBAT, so each output drain serves two.
#   Diode loads MD1 x4 | MD2 x4 with gates joined to drains in Metal1, and the cross pair
#     MX1 x3 | MX2 x3 facing them, drain above drain.
#   Input pair in its n-well on TAIL, one row of ten fingers: dummy, M1 x2, M2 x4, M1 x2,
#     dummy, an ABBA of two-finger halves.
#   Input switches, nmos and pmos of four fingers with their gates facing, then the tail
#     source MT with MPR as its last finger.
# The trim inverters sit left and right of the switches at the ends of the gate tracks.
# OUTN and OUTP each take one Metal3 riser, at x = -4.76 and x = +4.76, from the pair
# down to the switches, with short Metal2 links at the pair, the loads and the switches.

set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
array set dev {}

proc um {v} { format %.3f [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
  box [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
  paint $layer
}

# Metal2 pads are wider than the others to meet the minimum area where nothing joins them
proc via {cut lower upper x y} {
  foreach layer [list $lower $upper] {
    set half [expr {$layer eq "metal2" ? 0.23 : 0.18}]
    rect $layer [expr {$x - $half}] [expr {$y - 0.18}] [expr {$x + $half}] [expr {$y + 0.18}]
  }
  rect $cut [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via1 {x y} { via via1 metal1 metal2 $x $y }
proc via2 {x y} { via via2 metal2 metal3 $x $y }
proc stack {x y} { via1 $x $y; via2 $x $y }

proc m1v {x y1 y2} { rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
proc m2h {y x1 x2} { rect metal2 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.1}] }
proc m2v {x y1 y2} { rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }
proc m3v {x y1 y2} { rect metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }

# Place a device with its diffusion's lower left corner at (x, y). A flipped device has
# its gate contacts below the diffusion and its sources and drains leave upwards.
proc fet {name type x y w l nf {flip 0}} {
  global dev
  if {[string match *pmos $type]} {
    set dx 0.62; set dy 0.62
  } else {
    set dx 0; set dy [expr {$flip ? 0.37 : 0.18}]
  }
  box [um [expr {$x - $dx}]]um [um [expr {$y - $dy}]]um [um [expr {$x - $dx}]]um [um [expr {$y - $dy}]]um
  magic::gencell sg13g2::$type $name w $w l $l nf $nf topc [expr {!$flip}] botc $flip viasrc 0 viadrn 0 viagate 0
  set dev($name) [list $x $y $w $l $nf $flip]
}

proc col {name i} {
  global dev
  lassign $dev($name) x y w l
  expr {$x + 0.15 + $i * ($l + 0.38)}
}

proc padx1 {name i} {
  global dev
  lassign $dev($name) x y w l
  expr {$x + 0.36 + $i * ($l + 0.38)}
}

proc padx2 {name i} {
  global dev
  lassign $dev($name) x y w l
  expr {$x + 0.32 + $i * ($l + 0.38) + $l}
}

proc padmid {name i} { expr {([padx1 $name $i] + [padx2 $name $i]) / 2} }

# Middle of the gate contacts, and the end of the source and drain columns
proc pady {name} {
  global dev
  lassign $dev($name) x y w l nf flip
  expr {$flip ? $y - 0.22 : $y + $w + 0.22}
}

proc sdend {name} {
  global dev
  lassign $dev($name) x y w l nf flip
  expr {$flip ? $y + $w - 0.07 : $y + 0.07}
}

# Run column i in Metal1 from the diffusion to y
proc stub {name i y} { m1v [col $name $i] [sdend $name] $y }

# Join the gate contacts of fingers f1 to f2
proc strap {name f1 f2} {
  set y [pady $name]
  rect metal1 [padx1 $name $f1] [expr {$y - 0.08}] [padx2 $name $f2] [expr {$y + 0.08}]
}

# Join column i to the gate contacts on either side of it
proc bond {name i} {
  global dev
  lassign $dev($name) x y w l nf flip
  set xc [col $name $i]
  if {$flip} {
    rect metal1 [expr {$xc - 0.13}] [expr {$y - 0.30}] [expr {$xc + 0.13}] [expr {$y + 0.2}]
    set y1 [expr {$y - 0.30}]; set y2 [expr {$y - 0.14}]
  } else {
    rect metal1 [expr {$xc - 0.13}] [expr {$y + $w - 0.2}] [expr {$xc + 0.13}] [expr {$y + $w + 0.30}]
    set y1 [expr {$y + $w + 0.14}]; set y2 [expr {$y + $w + 0.30}]
  }
  if {$i > 0} { rect metal1 $xc $y1 [padx1 $name [expr {$i - 1}]] $y2 }
  if {$i < $nf} { rect metal1 $xc $y1 [padx2 $name $i] $y2 }
}

# Tie each end finger's gate to its outer column, so the dummy's terminals share one net
proc dummies {name} {
  global dev
  lassign $dev($name) x y w l nf
  bond $name 0
  bond $name $nf
}

# Draw a substrate (p) or well (n) tie over a box, contacted along its length
proc tie {type x1 y1 x2 y2} {
  rect [expr {$type eq "n" ? "hvnsd" : "hvpsd"}] $x1 $y1 $x2 $y2
  set cut [expr {$type eq "n" ? "hvnsc" : "hvpsc"}]
  if {$x2 - $x1 > $y2 - $y1} {
    set ym [expr {($y1 + $y2) / 2}]
    rect $cut [expr {$x1 + 0.1}] [expr {$ym - 0.1}] [expr {$x2 - 0.1}] [expr {$ym + 0.1}]
    rect metal1 [expr {$x1 + 0.04}] [expr {$ym - 0.18}] [expr {$x2 - 0.04}] [expr {$ym + 0.18}]
  } else {
    set xm [expr {($x1 + $x2) / 2}]
    rect $cut [expr {$xm - 0.1}] [expr {$y1 + 0.1}] [expr {$xm + 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$xm - 0.18}] [expr {$y1 + 0.04}] [expr {$xm + 0.18}] [expr {$y2 - 0.04}]
  }
}

proc pin {net layer x y} {
  box [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
  label $net c $layer
  port make
}

load preamp

# Place the DAC rows
fet DAC_MU3B $nmos -40.05 0 0.5 7.6 10 1
fet DAC_MU4B $nmos -40.05 3.4 0.5 7.6 10 1
fet DAC_MU4A $nmos -40.05 7.2 0.5 7.6 10
fet DAC_MU3A $nmos -40.05 10.6 0.5 7.6 10
fet DAC_LOW1 $nmos -40.85 12.2 0.5 7.6 4 1
fet DAC_LOW2 $nmos -8.13 12.2 0.5 7.6 2 1
fet DAC_LOW3 $nmos 8.63 12.2 0.5 7.6 4 1
foreach row {DAC_MU3A DAC_MU4A DAC_MU4B DAC_MU3B} {
  dummies $row
  strap $row 1 8
}
bond DAC_LOW1 0
bond DAC_LOW3 4

# Join NB: one Metal1 band over the gates of the top two rows, and the MNB drains,
# bonded to their own gates, onto the gates of the MU4 rows
rect metal1 [padx1 DAC_MU3A 1] [expr {[pady DAC_MU3A] - 0.08}] [padx2 DAC_MU3A 8] [expr {[pady DAC_LOW1] + 0.08}]
foreach {row to} {DAC_MU3A DAC_MU4A DAC_MU3B DAC_MU4B} {
  foreach i {2 8} {
    bond $row $i
    stub $row $i [pady $to]
  }
}

# Collect U3 and the sources of the MU3 rows
foreach {row yu3 ysource} {DAC_MU3A 9.8 8.6 DAC_MU3B 1.3 2.5} {
  foreach i {4 6} {
    stub $row $i $yu3
    via1 [col $row $i] $yu3
  }
  m2h $yu3 [col $row 4] [col $row 6]
  foreach i {0 1 3 5 7 9 10} {
    stub $row $i $ysource
    via1 [col $row $i] $ysource
  }
  m2h $ysource -42.5 42.5
}

# Tie the substrate between the MU4 rows, with U4 on Metal2 just below
set ytie 6.0
tie p -42.75 [expr {$ytie - 0.25}] 42.75 [expr {$ytie + 0.25}]
foreach i {2 4 6 8} {
  stub DAC_MU4A $i 6.75
  via1 [col DAC_MU4A $i] 6.75
  m2v [col DAC_MU4A $i] 4.7 6.75
  stub DAC_MU4B $i 4.7
  via1 [col DAC_MU4B $i] 4.7
}
m2h 4.7 [col DAC_MU4A 2] [col DAC_MU4A 8]
foreach i {0 1 3 5 7 9 10} {
  stub DAC_MU4A $i $ytie
  stub DAC_MU4B $i $ytie
}

# Join the source lines at the ends, and the top row's sources from above
foreach x {-42.5 42.5} {
  stack $x $ytie
  via2 $x 2.5
  via2 $x 8.6
  m3v $x 2.5 8.6
}
foreach {row i} {DAC_LOW1 0 DAC_LOW1 1 DAC_LOW1 3 DAC_LOW2 1 DAC_LOW3 1 DAC_LOW3 3 DAC_LOW3 4} {
  stub $row $i 13.4
  stack [col $row $i] 13.4
  via2 [col $row $i] 8.6
  m3v [col $row $i] 8.6 13.4
}

# Place the steering switches over the top row, both facing one channel
fet SWITCHES $nmos -8.43 21.5 0.3 1 12
set swnets {OUTN U0 OUTP U2 OUTN U4 OUTP U3 OUTN U1 OUTP UF VBAT}
set ylevel {OUTN 20.7 OUTP 19.5 U0 18.0 UF 18.0 U4 17.25 U3 17.25 U1 16.5 U2 15.0 VBAT 19.0}
for {set i 0} {$i <= 12} {incr i} {
  set y [dict get $ylevel [lindex $swnets $i]]
  stub SWITCHES $i $y
  via1 [col SWITCHES $i] $y
}
m2h 20.7 [col SWITCHES 0] [col SWITCHES 8]
m2h 19.5 [col SWITCHES 2] [col SWITCHES 10]
foreach {row i net} {DAC_LOW1 2 U2 DAC_LOW3 2 U2 DAC_LOW1 4 U1 DAC_LOW3 0 U1 DAC_LOW2 0 U0 DAC_LOW2 2 UF} {
  stub $row $i [dict get $ylevel $net]
  via1 [col $row $i] [dict get $ylevel $net]
}
m2h 15.0 [col DAC_LOW1 2] [col DAC_LOW3 2]
m2h 16.5 [col DAC_LOW1 4] [col DAC_LOW3 0]
m2h 18.0 [col DAC_LOW2 0] [col SWITCHES 1]
m2h 18.0 [col SWITCHES 11] [col DAC_LOW2 2]

# Bring U4 and U3 up on Metal3
foreach {i ys} {5 {4.7} 7 {9.8 1.3}} {
  set x [col SWITCHES $i]
  via2 $x 17.25
  foreach y $ys { via2 $x $y }
  m3v $x [lindex $ys end] 17.25
}

# Raise each switch gate to its own level; the tracks run out to the inverters
set levels {22.9 23.5 24.1 24.7 25.3 25.9}
for {set i 0} {$i < 12} {incr i} {
  set level [lindex $levels [expr {$i < 6 ? $i : 11 - $i}]]
  m1v [padmid SWITCHES $i] [pady SWITCHES] $level
  via1 [padmid SWITCHES $i] $level
}

# Place the diode loads with their gates below, bonded to their drains
fet LOADS_D $nmos -9.67 26.8 0.33 2 8 1
strap LOADS_D 0 3
strap LOADS_D 4 7
foreach i {1 3 5 7} { bond LOADS_D $i }

# Place the cross pair above, column over column
fet LOADS_X $nmos -7.29 29.6 0.33 2 6
strap LOADS_X 0 2
strap LOADS_X 3 5
for {set i 1} {$i <= 7} {incr i} { m1v [col LOADS_D $i] [sdend LOADS_D] [sdend LOADS_X] }
foreach i {0 8} { m1v [col LOADS_D $i] [sdend LOADS_D] 28.9 }
foreach i {1 3 5 7} { via1 [col LOADS_D $i] 27.9 }
foreach i {0 2 4 6 8} { via1 [col LOADS_D $i] 28.9 }
m2h 27.9 [col LOADS_D 1] [col LOADS_D 3]
m2h 27.9 [col LOADS_D 5] [col LOADS_D 7]
m2h 28.9 -11.5 11.5

# Place the input pair in its own well, tied at both ends
set yp 32.8
fet PAIR $pmos -7.05 $yp 8.19 1 10
set top [expr {$yp + 8.19}]
dummies PAIR
strap PAIR 1 2
strap PAIR 3 6
strap PAIR 7 8
rect nwell -9.17 [expr {$yp - 0.62}] 9.17 [expr {$top + 0.62}]
foreach x {-8.3 8.3} {
  tie n [expr {$x - 0.25}] $yp [expr {$x + 0.25}] $top
  via1 $x 36.9
}
foreach i {0 1 3 5 7 9 10} { via1 [col PAIR $i] 36.9 }
m2h 36.9 -8.3 8.3

# Link the pair's drains to the cross pair's gates
stub PAIR 2 32.0
stub PAIR 8 [pady LOADS_X]
stub PAIR 4 [pady LOADS_X]
stub PAIR 6 31.0
foreach i {2 8} { via1 [col PAIR $i] 32.0 }
foreach i {4 6} { via1 [col PAIR $i] 31.0 }
m2h 32.0 -4.76 [col PAIR 8]
rect metal2 -4.76 31.82 [col PAIR 2] 32.18
m2h 31.0 [col PAIR 4] 4.76

# Run the output risers
foreach {x ys} {-4.76 {32.0 27.9 20.7} 4.76 {31.0 27.9 19.5}} {
  foreach y $ys { via2 $x $y }
  m3v $x [lindex $ys end] [lindex $ys 0]
}

# Tie the substrate beside the loads and switches and under the trim inverters
tie p -11.75 18.05 -11.25 41.0
tie p 11.25 18.05 11.75 41.0
tie p -22.0 18.05 -11.25 18.55
tie p 11.25 18.05 22.0 18.55
foreach x {-11.5 11.5} {
  via1 $x 28.9
  stack $x 18.3
  via2 $x 8.6
  m3v $x 8.6 18.3
}

# Place the trim inverters, nmos under the gate tracks and pmos above them facing down
set yin 19.6
set yip 27.6
set inverters {
  -15.0 MNI0 MPI0 0.5 TRIM0 TRIMB0
  -17.6 MNI2 MPI2 0.5 TRIM2 TRIMB2
  -20.2 MNI4 MPI4 0.5 TRIM4 TRIMB4
  14.4 MNCI MPCI 1 CALV CALB
  17.0 MNI1 MPI1 0.5 TRIM1 TRIMB1
  19.6 MNI3 MPI3 0.5 TRIM3 TRIMB3
}
set gatenets {TRIM0 TRIMB0 TRIMB2 TRIM2 TRIM4 TRIMB4 TRIMB3 TRIM3 TRIM1 TRIMB1 CALV CALB}
foreach {x nname pname wp in out} $inverters {
  fet $nname $nmos $x $yin 0.5 1 1
  fet $pname $pmos $x $yip $wp 1 1 1
  set xin [padmid $nname 0]
  set xout [col $nname 0]
  set yout [expr {$yip + $wp + 0.5}]
  m1v $xin [pady $nname] [pady $pname]
  stub $nname 0 19.0
  stack $xout 19.0
  stub $pname 0 $yout
  stack $xout $yout
  m3v $xout 19.0 $yout
  stub $nname 1 18.3
  stub $pname 1 29.9
  foreach net [list $in $out] {
    set i [lsearch $gatenets $net]
    set level [lindex $levels [expr {$i < 6 ? $i : 11 - $i}]]
    set xnet [expr {$net eq $in ? $xin : $xout}]
    m2h $level [padmid SWITCHES $i] $xnet
    if {$net eq $in} { via1 $xnet $level } else { via2 $xnet $level }
  }
}

# Draw the inverter wells and their ties
foreach side {-1 1} {
  set x1 [expr {min($side * 13.5, $side * 26.5)}]
  set x2 [expr {max($side * 13.5, $side * 26.5)}]
  tie n $x1 29.65 $x2 30.15
  rect nwell [expr {$x1 - 0.62}] [expr {$yip - 0.62}] [expr {$x2 + 0.62}] 30.77
  stack [expr {$side * 26}] 29.9
}

# Feed the half-step unit's supply switch from the right-hand well tie
m2h 19.0 [col SWITCHES 12] 13.7
via2 13.7 19.0
m3v 13.7 19.0 29.9
stack 13.7 29.9

# Place the input switches above the pair, nmos gates up and pmos gates down
fet INPUT_N $nmos -2.91 43.7 2 1 4
fet INPUT_P $pmos -2.91 47.32 2 1 4 1
foreach {f1 f2} {0 1 2 3} {
  rect metal1 [padx1 INPUT_N $f1] [expr {[pady INPUT_N] - 0.08}] [padx2 INPUT_N $f2] [expr {[pady INPUT_P] + 0.08}]
}

# Join GIN on Metal2 over the VREF gates, and drop VREF straight onto them
foreach x {-4.14 4.14} {
  m1v $x [pady PAIR] 42.1
  via1 $x 42.1
}
foreach i {0 2 4} {
  stub INPUT_N $i 42.1
  via1 [col INPUT_N $i] 42.1
}
m2h 42.1 -4.8 4.14
rect metal2 -4.8 41.92 -4.14 42.28
stub INPUT_N 3 [pady PAIR]
via1 [col INPUT_N 3] 42.9
m2h 42.9 [col INPUT_N 3] 4.8
stub INPUT_N 1 42.9
via1 [col INPUT_N 1] 42.9
m2h 42.9 -6.0 [col INPUT_N 1]

# Bring the pmos switch terminals back down on Metal3
foreach {i y} {0 50.1 2 50.1 4 50.1 1 50.7 3 51.3} {
  stub INPUT_P $i $y
  via1 [col INPUT_P $i] $y
}
m2h 50.1 -4.8 [col INPUT_P 4]
m2h 50.7 [col INPUT_P 1] 4.8
m2h 51.3 -6.0 [col INPUT_P 3]
foreach {x y1 y2} {-4.8 42.1 50.1 4.8 42.9 50.7 -6.0 42.9 51.3} {
  via2 $x $y1
  via2 $x $y2
  m3v $x $y1 $y2
}

# Run CALV and CALB up from the right-hand inverter to the input switches
set xcalb [col MNCI 0]
set xcalv [padmid MNCI 0]
via2 $xcalv 23.5
m3v $xcalb 19.0 46.2
m3v $xcalv 23.5 46.8
via2 $xcalb 46.2
via2 $xcalv 46.8
m2h 46.2 $xcalb -1.38
m2h 46.8 $xcalv 1.38
via1 -1.38 46.2
via1 1.38 46.8

# Place the tail source MT and MPR in one well with the pmos switches
set ymt 54.2
fet TAILSOURCE $pmos -37.38 $ymt 1.45 4 17
strap TAILSOURCE 0 16
rect nwell -38.0 46.7 38.0 [expr {$ymt + 1.45 + 0.62}]
tie n -37.3 53.05 37.3 53.55
for {set i 0} {$i <= 16} {incr i 2} { stub TAILSOURCE $i 53.3 }
for {set i 1} {$i <= 17} {incr i 2} {
  stub TAILSOURCE $i 53.9
  via1 [col TAILSOURCE $i] 53.9
  m2v [col TAILSOURCE $i] 52.3 53.9
}
m2h 52.3 [col TAILSOURCE 1] [col TAILSOURCE 15]
m2h 52.3 30 [col TAILSOURCE 17]

# Run TAIL down to the pair, NB down to the DAC and VBAT up from the inverter wells
via2 6.9 52.3
via2 6.9 36.9
m3v 6.9 36.9 52.3
via2 30 52.3
m3v 30 [pady DAC_MU4B] 52.3
stack 30 [pady DAC_MU3A]
stack 30 [pady DAC_MU4B]
foreach x {-26 26} {
  m3v $x 29.9 53.3
  stack $x 53.3
}

# Label the ports
pin OUTN metal2 0 32.0
pin OUTP metal2 0 31.0
pin VIN metal2 -3.5 42.9
pin VREF metal2 3.0 42.9
pin CALV metal3 $xcalv 40.0
foreach net {TRIM0 TRIM2 TRIM4 TRIM1 TRIM3} {
  pin $net metal1 [padmid [string map {TRIM MNI} $net] 0] 21.5
}
pin VBP metal1 0 [pady TAILSOURCE]
pin VBAT metal1 0 53.3
pin VSS metal1 0 $ytie

gds write preamp.gds
quit -noprompt
