bafsc comparator calibration: offset before and after the search

.param vdd=3.0 vref=1.1 vrail=1.1
.param tramp=8.5u tres=15.5u tstop=20u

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
.option method=gear reltol=1e-4 noopiter

* Cell, clock and enable
vbat vbat 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 200n 0 202n {vdd})
ren en_src en 50

* Reference, and the comparator input from its own source. The first ramp
* rises 50 mV across the threshold and sets READY; after the search a slow
* ramp of -4 to +4 mV finds the residual.
vrefs vref_src 0 {vref}
rref vref_src vref 2k
vin vin_src 0 pwl(0 {vref-25m} 0.5u {vref-25m} {tramp} {vref+25m} {tres} {vref-4m} {tres+4u} {vref+4m})
rin vin_src vin 50

* Rail domain from its own supply; the 3 uA logic estimate rides on it
vrail vout 0 {vrail}

* Comparator, control and logic as in the macro
xbias vbat 0 en vbp biasok bias
xpre vbat 0 vin vref calv trim4 trim3 trim2 trim1 trim0 vbp outp outn preamp
xlat vbat 0 eval outp outn dec decb latch
xclk vbat 0 en clk dec calv biasok eval ready g1 g2 g3 g4 clkgen
xls vbat 0 vout en ready clk dec bleed_r cal_r trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ calv trim4 trim3 trim2 trim1 trim0 clk_r dec_r rstn_r lvlshift
xcal vout 0 clk_r rstn_r dec_r cal_r trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 bleed_r cal_done pgood
+ bafsc_logic

* Switch gates as the clock generator's load; the stage works into its own capacitor
xsw vbat 0 vsw g1 g2 g3 g4 sc_switch
csw vsw 0 4.7n
rsw vsw 0 5.5k

.save v(dec) v(vin) v(vref) v(ready) v(calv) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.tran 5n {tstop}

.csparam vddc={vdd}
.csparam tresc={tres}

.control
run
let half = vddc / 2
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_cal_done when v(cal_done)=0.55 rise=1
meas tran t_flip_before when v(dec)=$&half fall=1 td=0.5u
meas tran vin_before find v(vin) at=$&t_flip_before
meas tran vref_before find v(vref) at=$&t_flip_before
meas tran t_flip_after when v(dec)=$&half fall=1 td=$&tresc
meas tran vin_after find v(vin) at=$&t_flip_after
meas tran vref_after find v(vref) at=$&t_flip_after
meas tran code4 find v(trim4) at=$&tresc
meas tran code3 find v(trim3) at=$&tresc
meas tran code2 find v(trim2) at=$&tresc
meas tran code1 find v(trim1) at=$&tresc
meas tran code0 find v(trim0) at=$&tresc
let offset_before_mv = (vin_before - vref_before) * 1000
let residual_mv = (vin_after - vref_after) * 1000
let offset_after_mv = abs(residual_mv)
let trim_code = 16 * (code4 > half) + 8 * (code3 > half) + 4 * (code2 > half) + 2 * (code1 > half) + (code0 > half)
let t_ready_us = t_ready * 1e6
let t_cal_done_us = t_cal_done * 1e6
print offset_before_mv residual_mv offset_after_mv trim_code t_ready_us t_cal_done_us
.endc
.end
