bafsc converter cell ramp: VBAT from 0 in 10 us with EN tied high

.param vdd=3.0 vref=1.1 iload=200u
.param tstop=60u tramp=10u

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

* Cell ramp, with EN tied to the cell
vbat vbat 0 pwl(0 0 200n 0 {200n + tramp} {vdd})
ren vbat en 50

.save v(timer) v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.g4) v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload) v(cap_top)
* Time step limited to 0.5 ns, see doc/failures.rst
.tran 2n {tstop} 0 0.5n uic

* Stop 1 us after PGOOD, past the release of the load
.control
stop when v(timer) > 1
run
rusage time tranpoints
wrdata cellramp.dat v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.g4) v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload) v(cap_top)
.endc
.end
