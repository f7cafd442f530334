bafsc calibration logic through d_cosim with the level shifters

.param vdd=3.0
.param vrail=1.1
.param offset=11.3
.param rrail=20
.csparam vdd={vdd}
.csparam vrail={vrail}
.csparam offset={offset}

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/lvlshift.spice
.include ../spice/bafsc_logic.spice

* Supply the cell
vbat vbat 0 {vdd}

* Hold the rail 2 mV above the threshold, so PGOOD needs more than 100 uA of bleed
vrail rail_src 0 pwl(0 0 0.2u 0 0.3u {vrail+2m})
rrail rail_src vout {rrail}
cout vout cout_esr 4.7n
resr cout_esr 0 0.1
* Load the rail with the logic's estimated current
ilogic vout 0 3u

* Drive the clock and enables through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0.1u 2n 2n 123n 250n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 0.1u 0 0.102u {vdd} 9.1u {vdd} 9.102u 0)
ren en_src en 50
vready ready_src 0 pwl(0 0 1u 0 1.002u {vdd})
rready ready_src ready 50

* Comparator stand-in
* During CAL it reads "below" when offset + 0.5 > code, the half step of the
* CAL-only DAC unit included. Otherwise it reads "below" when the rail is under
* vrail. The sign of the margin is taken by a bridge, so the analog side only
* sees the 2 ns edges of the output bridge.
bmargin margin 0 v = (0.5 + 0.5 * tanh(5 * (v(calv) - {vdd/2}))) * ({offset} + 0.5 - (
+   16 * (0.5 + 0.5 * tanh(5 * (v(trim4) - {vdd/2}))) +
+    8 * (0.5 + 0.5 * tanh(5 * (v(trim3) - {vdd/2}))) +
+    4 * (0.5 + 0.5 * tanh(5 * (v(trim2) - {vdd/2}))) +
+    2 * (0.5 + 0.5 * tanh(5 * (v(trim1) - {vdd/2}))) +
+    1 * (0.5 + 0.5 * tanh(5 * (v(trim0) - {vdd/2}))))) +
+ (0.5 - 0.5 * tanh(5 * (v(calv) - {vdd/2}))) * 1000 * ({vrail} - v(vout))
adecide [margin] [dec_d] decide
.model decide adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
adrive [dec_d] [dec_src] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
rdec dec_src dec 50

* Connect the level shifters and the logic
xshift vbat 0 vout en ready clk dec bleed_r cal_r trim_r4 trim_r3 trim_r2 trim_r1
+ trim_r0 calv trim4 trim3 trim2 trim1 trim0 clk_r dec_r rstn_r lvlshift
xlogic vout 0 clk_r rstn_r dec_r cal_r trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ bleed_r cal_done pgood bafsc_logic

* Load the outputs with the preamplifier switches, the trim DAC and the logic's pins
ccalv calv 0 20f
ctrim4 trim4 0 10f
ctrim3 trim3 0 10f
ctrim2 trim2 0 10f
ctrim1 trim1 0 10f
ctrim0 trim0 0 10f
cclkr clk_r 0 5f
cdecr dec_r 0 3f
crstr rstn_r 0 3f

.option method=gear reltol=1e-4
.save v(vout) v(clk) v(dec) v(clk_r) v(dec_r) v(rstn_r) v(cal_r) v(calv) v(trim_r3)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_done) v(pgood) v(bleed_r)
+ vbat#branch vrail#branch

.control
set noinit
tran 0.5n 9.5u
let vhalf = vdd / 2
let rhalf = vrail / 2
let rlow = vrail * 0.1
let rhigh = vrail * 0.9
let code = (v(trim4) gt vhalf) * 16 + (v(trim3) gt vhalf) * 8 + (v(trim2) gt vhalf) * 4
+ + (v(trim1) gt vhalf) * 2 + (v(trim0) gt vhalf)

* Check the forced state with the rail at 0 and before READY
let code_rail_zero = -1
let code_before_ready = -1
let calv_rail_zero = vdd
let calv_before_ready = vdd
meas tran code_rail_zero find code at=0.15u
meas tran calv_rail_zero find v(calv) at=0.15u
meas tran code_before_ready find code at=0.95u
meas tran calv_before_ready find v(calv) at=0.95u

* Check the reset after EN falls
let code_disabled = -1
let pgood_disabled = vrail
meas tran code_disabled find code at=9.4u
meas tran pgood_disabled find v(pgood) at=9.4u

* Time the calibration
let t_cal_rise = -1
let t_cal_done = -1
let t_pgood = -1
let trim_code = -1
meas tran t_reset_release when v(rstn_r)=$&rhalf rise=1
meas tran t_cal_rise when v(calv)=$&vhalf rise=1
meas tran t_cal_done when v(cal_done)=$&rhalf rise=1
meas tran t_pgood when v(pgood)=$&rhalf rise=1
meas tran trim_code find code at=8.9u
let search_clocks = (t_cal_done - t_cal_rise) / 250n

* Time the shifters
meas tran calv_delay trig v(cal_r) val=$&rhalf rise=1 targ v(calv) val=$&vhalf rise=1
meas tran calv_fall_delay trig v(cal_r) val=$&rhalf fall=1 targ v(calv) val=$&vhalf fall=1
meas tran trim3_delay trig v(trim_r3) val=$&rhalf rise=1 targ v(trim3) val=$&vhalf rise=1
meas tran dec_rise_delay trig v(dec) val=$&vhalf rise=1 td=1.2u targ v(dec_r) val=$&rhalf rise=1 td=1.2u
meas tran dec_fall_delay trig v(dec) val=$&vhalf fall=1 td=1.2u targ v(dec_r) val=$&rhalf fall=1 td=1.2u
meas tran clk_r_rise trig v(clk_r) val=$&rlow rise=1 td=2u targ v(clk_r) val=$&rhigh rise=1 td=2u
meas tran clk_r_fall trig v(clk_r) val=$&rhigh fall=1 td=2u targ v(clk_r) val=$&rlow fall=1 td=2u
meas tran clk_r_delay trig v(clk) val=$&vhalf rise=1 td=2u targ v(clk_r) val=$&rhalf rise=1 td=2u
meas tran vout_min min v(vout) from=6u to=9u

* Average the supply currents over four clocks after PGOOD
let cell_current = -vbat#branch
let rail_current = -vrail#branch
meas tran cell_current_avg avg cell_current from=8u to=9u
meas tran rail_current_avg avg rail_current from=8u to=9u

* Compare the code with the bench offset
let expected_code = ceil(offset + 0.5) - 1
if expected_code < 0
  let expected_code = 0
end
if expected_code > 31
  let expected_code = 31
end
let code_error = trim_code - expected_code
let forced_ok = (code_rail_zero eq 16) * (code_before_ready eq 16) * (calv_rail_zero lt vhalf) * (calv_before_ready lt vhalf)
let sequence_ok = (t_cal_rise gt 0) * (t_cal_done gt t_cal_rise) * (t_pgood gt t_cal_done)
let disable_ok = (code_disabled eq 16) * (pgood_disabled lt rhalf)
print expected_code code_error search_clocks forced_ok sequence_ok disable_ok
if code_error eq 0 and forced_ok eq 1 and sequence_ok eq 1 and disable_ok eq 1
  echo "logic_cosim: pass"
else
  echo "logic_cosim: FAIL"
end
.endc

.end
