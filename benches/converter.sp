bafsc converter from enable, whole macro in transistors, logic through d_cosim

.param vdd=3.0 vref=1.1 iload=200u
.param tstop=60u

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
.include converter_fixture.spice

* Cell and enable
vbat vbat 0 pwl(0 0 50n {vdd})
ven en_src 0 pwl(0 0 200n 0 202n {vdd})
ren en_src en 50

.save v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload)
.tran 2n {tstop} uic

* Stop 9.2 us after PGOOD: 3 us of settling, a 6 us window and a margin
.control
stop when v(timer) > 9.2
run
wrdata converter.dat v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload)
.endc
.end
