* bafsc comparator input noise

.param vdd=3.0
.param vrefdc=1.1

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../netlist/preamp.spice
.include ../netlist/latch.spice
.include ../netlist/bias.spice

* supplies
vpre vbat_pre 0 {vdd}
vlat vbat_lat 0 {vdd}

* bias block, enabled from its own supply, so its rppd and core add their noise on VBP
vbb vbat_bias 0 {vdd}
xbias vbat_bias 0 vbat_bias vbp biasok bias

* reference and rail, with noiseless source resistors so that only the comparator is counted
vvref vref_src 0 {vrefdc}
rref vref_src vref 10k noisy=0
vvin vin_src 0 dc {vrefdc} ac 1
rin vin_src vin 50 noisy=0

* mid-code, CALV low, so VIN reaches the input pair through its switch
vcalv calv 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* latch held in reset as the load
xpre vbat_pre 0 vin vref calv t4 t3 t2 t1 t0 vbp outp outn preamp
xlat vbat_lat 0 0 outp outn dec decb latch

* The figure is an estimate from .noise: ngspice has no periodic noise analysis.
* The latch samples the preamplifier output with no band limit of its own, so the output noise is
* integrated from 1 kHz to 1 GHz, far past the preamplifier pole, and divided by the low-frequency gain.
* Select the sparse solver here. ngspice aborts .noise under KLU, which the sign-off options select.
.options sparse

.control
let gain_dc = 0
let f3db_mhz = 0
ac dec 20 1k 1G
let vod = v(outp) - v(outn)
let vodb = db(vod)
let gain_dc = mag(vod[0])
let level3db = vodb[0] - 3
meas ac f3db when vodb=level3db fall=1
let f3db_mhz = f3db / 1e6
destroy

noise v(outp,outn) vvin dec 20 1k 1G
setplot noise2
let vn_out_mv_rms = onoise_total * 1e3
let vn_mv_rms = onoise_total / gain_dc * 1e3
echo gain_dc = $&gain_dc
echo f3db_mhz = $&f3db_mhz
echo vn_out_mv_rms = $&vn_out_mv_rms
echo vn_mv_rms = $&vn_mv_rms
rusage time
.endc

.end
