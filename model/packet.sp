bafsc model block run: charge packet and delay of one transfer

* The comparator, clock generator and switch cell as in the macro, with the rail held
* by a source. The comparator's input follows a pattern of its own (one "below" in
* three decisions), so every third clock edge fires one transfer, in turn into the
* series and the parallel state. The rail holds vlow, then vhigh, and moves within
* one transfer's window, which the model leaves out.
.param vdd=3.0 vref=1.1
.param vlow={vref - 10m} vhigh={vref + 10m}
.param tclk=250n tdel=100n
.param tlevel=2.6u tmove=50n tstop=4.4u

* Cell, clock and enable
vbat vbat 0 {vdd}
vclk clk_unit 0 pulse(0 1 {tdel} 2n 2n {tclk/2 - 2n} {tclk})
bclk clk_src 0 v = v(vbat) * v(clk_unit)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 20n 0 22n {vdd})
ren en_src en 50

* Reference through its source resistance
vrefs vref_src 0 {vref}
rref vref_src vref 2k

* Comparator input: 10 mV below VREF at every third edge, 10 mV above otherwise
* The input moves 60 ns after each edge, so the preamplifier settles before the next.
vpattern pattern 0 pulse(-10m 10m {tdel + 60n} 1n 1n {tclk/2 - 2n} {1.5 * tclk})
bvin vin_src 0 v = {vref} - v(pattern)
rin vin_src vin 50

* Search off, trim at mid-code
vcalv calv 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* Rail held at vlow, then vhigh, and the current into it sensed
vrail rail_src 0 pwl(0 {vlow} {tlevel} {vlow} {tlevel + tmove} {vhigh})
vsense rail_src vout 0

* Blocks as in the macro, DEC loaded as by the level shifter
xbias vbat 0 en vbp biasok bias
xpre vbat 0 vin vref calv trim4 trim3 trim2 trim1 trim0 vbp outp outn preamp
xlat vbat 0 eval outp outn dec decb latch
xclk vbat 0 en clk dec calv biasok eval ready g1 g2 g3 g4 clkgen
xsw vbat 0 vout g1 g2 g3 g4 sc_switch
cdec dec 0 5f

.save v(clk) v(vout) i(vsense) v(g2) v(g4)

* Time step limited to 0.5 ns, as in the converter runs
.tran 2n {tstop} 0 0.5n uic

.control
run
rusage time tranpoints
wrdata packet.dat v(clk) v(vout) i(vsense) v(g2) v(g4)
.endc
.end
