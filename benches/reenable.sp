bafsc converter re-enable: EN low for 2 us after PGOOD, then high again

.param vdd=3.0 vref=1.1 iload=200u
.param tstop=80u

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

* Cell
vbat vbat 0 pwl(0 0 50n {vdd})

* Enable, low for 2 us from 0.45 us after PGOOD, with 2 ns edges
* The fixture's timer holds its value while PGOOD is low, so the second
* timer counts the time off.
boff 0 offtimer i = 0.5u * (1 + tanh((v(timer) - 0.45) / 0.01))
coff offtimer 0 1p
roff offtimer 0 1G
ben en_src 0 v = {vdd} * min(1, max(0, (time - 200n) / 2n))
+ * (1 - min(1, max(0, (v(timer) - 0.45) / 2m)) * (1 - min(1, max(0, (v(offtimer) - 2) / 2m))))
ren en_src en 50

.save v(timer) v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload)
.tran 2n {tstop} 0 0.5n uic

* Stop 3 us after the second PGOOD
.control
stop when v(timer) > 3.5
run
wrdata reenable.dat v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload)
.endc
.end
