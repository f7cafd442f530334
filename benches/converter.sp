bafsc converter from enable, whole macro in transistors, logic through d_cosim

.param vdd=3.0 vref=1.1 iload=200u
.param offset_steps=0
.param tstop=60u

* Run on after PGOOD: a settling microsecond, then at least 5 us of whole transfer
* cycles at 200 uA (a cycle lasts up to 1 us at 3.2 V, so the window can end 8 us
* after PGOOD), or a quiet window of whole clock cycles at no load
.param tafter={iload > 20u ? 8.0 : 3.5}

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/bias.spice
.include ../netlist/preamp.spice
.include ../netlist/latch.spice
.include ../netlist/clkgen.spice
.include ../netlist/sc_switch.spice
.include ../netlist/lvlshift.spice
.include ../spice/bafsc_logic.spice
.include ../spice/bafsc.spice
.include bench_common.spice
.include converter_fixture.spice

* Bench offset of offset_steps trim steps, two DAC units a step
voffset offset_gain 0 {2 * offset_steps}
xoffset xdut.outp xdut.xpre.u0 xdut.xpre.nb offset_gain offset_mirror

* Cell and enable
vbat vbat 0 pwl(0 0 50n {vdd})
ven en_src 0 pwl(0 0 200n 0 202n {vdd})
ren en_src en 50

.save v(timer) v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.g4)
+ v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload) v(cap_top)
+ v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)

* Time step limited to 0.5 ns, see doc/failures.rst
.tran 2n {tstop} 0 0.5n uic

.csparam tafterc={tafter}
.control
stop when v(timer) > $&tafterc
run
rusage time tranpoints
wrdata converter.dat v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.g4) v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload) v(cap_top)
wrdata trim.dat v(vbat) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
.endc
.end
