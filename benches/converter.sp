bafsc converter from enable, whole macro in transistors, logic through d_cosim

.param vdd=3.0 vref=1.1 iload=200u
.param tstop=30u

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
.option method=gear

* Cell and inputs
vbat vbat 0 pwl(0 0 50n {vdd})
vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 200n 0 202n {vdd})
ren en_src en 50
vrefs vref_src 0 {vref}
rref vref_src vref 2k

* Macro, with the rail current sensed at its pin
xdut vbat 0 vout_pin vref clk en pgood bafsc
vsense vout_pin vout 0

* Output capacitor with its ESR
resr vout cap_top 0.1
cout cap_top 0 4.7n

* Logic's estimated 3 uA, which d_cosim does not draw
rlogic vout 0 367k

* Released load
vload vout load_top 0
bload load_top 0 i = {iload} * (v(pgood) > 0.55 ? 1 : 0)

.save v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload)
.tran 2n {tstop} uic

.control
run
wrdata converter.dat v(vbat) v(vout) i(vbat) v(pgood) v(en) v(clk) v(vref) v(xdut.g2) v(xdut.xsw.cb) v(xdut.calv) i(vsense) i(vload)
.endc
.end
