* bafsc comparator testbench

.param vdd=3.0
.param vrefdc=1.1

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../netlist/preamp.spice
.include ../netlist/latch.spice
.include ../netlist/bias.spice

* supplies, one per block so that each current can be read
vpre vbat_pre 0 {vdd}
vlat vbat_lat 0 {vdd}

* bias block, enabled from the cell
vbb vbat_bias 0 {vdd}
ren vbat_bias en 50
xbias vbat_bias 0 en vbp biasok bias
cbiasok biasok 0 5f

* reference through 10 kohm, rail from its own source
vvref vref_src 0 {vrefdc}
rref vref_src vref 10k
vvin vin_dc 0 {vrefdc}
vramp vin_src vin_dc pwl(0 0 250n 0 5.25u 0)
rin vin_src vin 50

* evaluation pulses as the clock generator gives them
veval eval_src 0 pulse(0 {vdd} 20n 2n 2n 25n 125n)
reval eval_src eval 50

* calibration and trim levels, code 16 to start
vcalv calv_src 0 0
rcalv calv_src calv 50
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xpre vbat_pre 0 vin vref calv t4 t3 t2 t1 t0 vbp outp outn preamp
xlat vbat_lat 0 eval outp outn dec decb latch
cdec dec 0 5f
cdecb decb 0 5f

* second latch for the decision time, fed like the preamplifier output. Its inputs are VTRIM apart,
* plus 1 mV alternating in sign while VSWING is 1, so that the test can start from its own trip point.
vlt vbat_lt 0 {vdd}
vsign sign 0 pulse(1 -1 85n 1n 1n 124n 250n)
vswing swing 0 0
vtrim trim 0 0
bintp intp_src 0 v = 0.5*(v(outp)+v(outn)) + 0.5*v(trim) - 0.5m*v(sign)*v(swing)
bintn intn_src 0 v = 0.5*(v(outp)+v(outn)) - 0.5*v(trim) + 0.5m*v(sign)*v(swing)
rintp intp_src intp 100k
rintn intn_src intn 100k
cintp intp 0 50f
cintn intn 0 50f
xlt vbat_lt 0 eval intp intn dect dectb latch
cdect dect 0 5f
cdectb dectb 0 5f

.csparam vddc={vdd}
.csparam vrefc={vrefdc}

* Gear with default tolerances. Every transient run has a maximum step of 0.5 ns.
.option method=gear

* Start both SR latches in a known state. Otherwise the operating point finds them
* balanced midway, drawing crowbar current, and the first decision can stall the transient.
.ic v(xlat.qa)=0 v(xlt.qa)=0

.control
save v(dec) v(eval) v(vin) v(outp) v(outn) v(dect) v(xpre.tail) i(vpre) i(vlat)
let vhalf = vddc / 2
let bits = vector(5)
let trips = vector(5)

* figures stay at 999 if their measure fails
let offset_mv = 999
let i_preamp_ua = 999
let i_latch_ua = 999
let i_cell_ua = 999
let t_decision_ns = 999
let tail_vds_mv = 999
let vodlow = 0
let gain = 999
let vodrun = 0
let half_step_mv = 999
let half_step_ratio = 999
let settle_err_mv = 999
let latch_trip = 0
let codes = vector(5)
let codes[0] = 16
let codes[1] = 15
let codes[2] = 17
let codes[3] = 0
let codes[4] = 31

* find the trip point of each code by bisection, each trial one decision pair at a fixed VIN
let k = 0
while k < 5
  let c = codes[k]
  let bits[4] = floor(c / 16)
  let bits[3] = floor(c / 8) - 2 * floor(c / 16)
  let bits[2] = floor(c / 4) - 2 * floor(c / 8)
  let bits[1] = floor(c / 2) - 2 * floor(c / 4)
  let bits[0] = c - 2 * floor(c / 2)
  let level4 = vddc * bits[4]
  let level3 = vddc * bits[3]
  let level2 = vddc * bits[2]
  let level1 = vddc * bits[1]
  let level0 = vddc * bits[0]
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  * Keep the first trial off VIN = VREF, where the balanced code leaves the latch exactly metastable
  let lo = -0.0481
  let hi = 0.0479
  let n = 0
  while n < 13
    let trial = vrefc + (lo + hi) / 2
    alter vvin dc = $&trial
    tran 1n 250n 0 0.5n
    meas tran dtrial find v(dec) at=240n
    if dtrial > vhalf
      let lo = (lo + hi) / 2
    else
      let hi = (lo + hi) / 2
    end
    destroy
    let n = n + 1
  end
  let trips[k] = (lo + hi) / 2
  echo code $&c trip found
  let k = k + 1
end

* ramp VIN slowly through the code 16 trip point, 0.05 mV per decision
alter vt4 dc = $&vddc
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
let rampstart = vrefc + trips[0] - 1e-3
alter vvin dc = $&rampstart
alter @vramp[pwl] = [ 0 0 250n 0 5.25u 2e-3 ]
tran 0.2n 5.25u 0 0.5n
meas tran tflip when v(dec)=vhalf fall=last
meas tran vflip find v(vin) at=tflip
let offset_mv = (vflip - vrefc) * 1e3

* mean currents over 32 whole decision windows of the ramp
meas tran ipre avg i(vpre) from=1.02u to=5.02u
meas tran ilat avg i(vlat) from=1.02u to=5.02u
let i_preamp_ua = -ipre * 1e6
let i_latch_ua = -ilat * 1e6
let i_cell_ua = i_preamp_ua + i_latch_ua

destroy
alter @vramp[pwl] = [ 0 0 250n 0 5.25u 0 ]

* gain at the code 16 trip point, latch in reset
let vlow = vrefc + trips[0] - 1e-3
let vhigh = vrefc + trips[0] + 1e-3
alter vvin dc = $&vlow
op
let vodlow = v(outp) - v(outn)
let tail_vds_mv = (vddc - v(xpre.tail)) * 1e3
destroy
alter vvin dc = $&vhigh
op
let gain = (v(outp) - v(outn) - vodlow) / 2e-3
destroy

* step VIN from 20 mV above the trip point to 1 mV below it just after a decision, and compare
* the output before the next decision with the output a microsecond later
let vtrip = vrefc + trips[0]
alter vvin dc = $&vtrip
alter @vramp[pwl] = [ 0 20e-3 150n 20e-3 152n -1e-3 1.2u -1e-3 ]
tran 0.5n 1.2u 0 0.5n
let vodstep = v(outp) - v(outn)
meas tran vodnext find vodstep at=269n
meas tran vodlate find vodstep at=1144n
let settle_err_mv = (vodnext - vodlate) / gain * 1e3
destroy
alter @vramp[pwl] = [ 0 0 250n 0 5.25u 0 ]

* find the trip point of the second latch, then time its decisions at 1 mV either side of it
let lo = -0.0641
let hi = 0.0639
let n = 0
while n < 13
  let trial = (lo + hi) / 2
  alter vtrim dc = $&trial
  tran 1n 250n 0 0.5n
  meas tran dtrial find v(dect) at=240n
  if dtrial > vhalf
    let lo = (lo + hi) / 2
  else
    let hi = (lo + hi) / 2
  end
  destroy
  let n = n + 1
end
let latch_trip = (lo + hi) / 2
alter vtrim dc = $&latch_trip
alter vswing dc = 1
tran 0.1n 400n 0 0.5n
meas tran tdfall trig v(eval) val=vhalf rise=2 targ v(dect) val=vhalf fall=1 td=140n
meas tran tdrise trig v(eval) val=vhalf rise=3 targ v(dect) val=vhalf rise=1 td=265n
let t_decision_ns = (tdfall + tdrise + abs(tdfall - tdrise)) / 2 * 1e9
destroy
alter vswing dc = 0

* half-step shift of CALV, from the output at VIN = VREF with CALV low and high
alter vvin dc = $&vrefc
op
let vodrun = v(outp) - v(outn)
destroy
alter vcalv dc = $&vddc
op
let half_step_mv = (v(outp) - v(outn) - vodrun) / gain * 1e3
destroy

* report
let offset_c16_mv = trips[0] * 1e3
let offset_c15_mv = trips[1] * 1e3
let offset_c17_mv = trips[2] * 1e3
let offset_c0_mv = trips[3] * 1e3
let offset_c31_mv = trips[4] * 1e3
let step_mv = (trips[1] - trips[2]) / 2 * 1e3
let step_avg_mv = (trips[3] - trips[4]) / 31 * 1e3
let range_up_mv = (trips[3] - trips[0]) * 1e3
let range_down_mv = (trips[0] - trips[4]) * 1e3
let half_step_ratio = half_step_mv / step_avg_mv
echo offset_mv = $&offset_mv
echo offset_c16_mv = $&offset_c16_mv
echo offset_c15_mv = $&offset_c15_mv
echo offset_c17_mv = $&offset_c17_mv
echo offset_c0_mv = $&offset_c0_mv
echo offset_c31_mv = $&offset_c31_mv
echo step_mv = $&step_mv
echo step_avg_mv = $&step_avg_mv
echo range_up_mv = $&range_up_mv
echo range_down_mv = $&range_down_mv
echo half_step_mv = $&half_step_mv
echo half_step_ratio = $&half_step_ratio
echo gain = $&gain
echo settle_err_mv = $&settle_err_mv
echo tail_vds_mv = $&tail_vds_mv
let latch_offset_mv = latch_trip * 1e3
echo latch_offset_mv = $&latch_offset_mv
echo t_decision_ns = $&t_decision_ns
echo i_preamp_ua = $&i_preamp_ua
echo i_latch_ua = $&i_latch_ua
echo i_cell_ua = $&i_cell_ua
.endc

.end
