* bafsc preamplifier gain

.param vdd=3.0
.param vref=1.1

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../netlist/preamp.spice
.include ../netlist/latch.spice
.include ../netlist/bias.spice

* supplies, one per block
vpre vbat_pre 0 {vdd}
vlat vbat_lat 0 {vdd}
vbb vbat_bias 0 {vdd}

* bias, enabled from its own supply
ren vbat_bias en 50
xbias vbat_bias 0 en vbp biasok bias
cbiasok biasok 0 5f

* reference through 10 kohm, input from its own source through 50 ohm
vvref ref_src 0 {vref}
rref ref_src ref 10k
vvin in_src 0 dc {vref} ac 1
rin in_src in 50

* mid-code trim (10000), CALV low
vcalv calv 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* latch held in reset as the load
xpre vbat_pre 0 in ref calv t4 t3 t2 t1 t0 vbp outp outn preamp
xlat vbat_lat 0 0 outp outn dec decb latch

.csparam vrefc={vref}
.csparam vddc={vdd}

.control
let gain = 999
let balance_mv = 999
let tail_vds_mv = 999
let vbal = 0
let vodlow = 0
let f3db_mhz = 0

* find the input that balances the outputs, 0.1 mV steps over +/-30 mV
let vlow = vrefc - 0.03
let vhigh = vrefc + 0.03
dc vvin $&vlow $&vhigh 0.1m
let vod = v(outp) - v(outn)
meas dc vbalance when vod=0
let vbal = vbalance
let balance_mv = (vbal - vrefc) * 1e3
destroy

* differential gain from two operating points 1 mV either side of balance
let vtrial = vbal - 1e-3
alter vvin dc = $&vtrial
op
let vodlow = v(outp) - v(outn)
let tail_vds_mv = (vddc - v(xpre.tail)) * 1e3
destroy
let vtrial = vbal + 1e-3
alter vvin dc = $&vtrial
op
let gain = (v(outp) - v(outn) - vodlow) / 2e-3
destroy

* find the -3 dB bandwidth of the differential output at the balance point
alter vvin dc = $&vbal
ac dec 20 1k 1G
let vodb = db(v(outp) - v(outn))
let level3db = vodb[0] - 3
meas ac f3db when vodb=level3db fall=1
let f3db_mhz = f3db / 1e6
destroy

echo gain = $&gain
echo balance_mv = $&balance_mv
echo tail_vds_mv = $&tail_vds_mv
echo f3db_mhz = $&f3db_mhz
rusage time
.endc

.end
