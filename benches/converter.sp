bafsc converter from enable, whole macro in transistors, logic through d_cosim

.param vdd=3.0 vref=1.1 iload=200u
.param offset_steps=0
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

* Bench offset of offset_steps trim steps, two DAC units per step
* The current is taken from OUTP through a copy of the LSB sink, with its drain
* held at the sink's own drain voltage, so it tracks the corner's step. A
* positive value raises the comparator's trip point.
emunit unit_src 0 xdut.xpre.u0 0 1
vmunit unit_src unit 0
xmunit unit xdut.xpre.nb 0 0 sg13_hv_nmos w=0.5u l=7.6u ng=1 m=1
foffset xdut.outp 0 vmunit {2 * offset_steps}

* Cell and enable
vbat vbat 0 pwl(0 0 50n {vdd})
ven en_src 0 pwl(0 0 200n 0 202n {vdd})
ren en_src en 50

.save v(timer) v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload)
.tran 2n {tstop} 0 0.5n uic

* Stop 9.2 us after PGOOD: 3 us of settling, a 6 us window and a margin
.control
stop when v(timer) > 9.2
run
wrdata converter.dat v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload)
.endc
.end
