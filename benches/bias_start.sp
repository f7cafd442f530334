* bias_start: beta-multiplier bias from EN and from a cell ramp
.param vdd=3.0
.param vcell0=vdd tcell=10u ten=2n

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/bias.spice

* Cell and enable
* Case a holds the cell at vdd and steps EN at 1 us. Case b ramps the cell from
* 0 at 1 us over tcell, and EN repeats the ramp, which ties it high.
Vbat vbat 0 pwl(0 {vcell0} 1u {vcell0} {1u + tcell} {vdd})
Ven enin 0 pwl(0 0 1u 0 {1u + ten} {vdd})
Ren enin en 50

* Device under test
Xbias vbat 0 en vbp biasok bias

* Next stage: preamplifier tail (16 bias units) into the input pair source
* The pair source starts with the cell, so the tail drain junction is never
* forward biased during the cell ramp.
XMtail tail vbp vbat vbat sg13_hv_pmos w=23.2u l=4u ng=16 m=1
Vtail tail 0 pwl(0 {1.1 * vcell0 / vdd} 1u {1.1 * vcell0 / vdd} {1u + tcell} 1.1)
XCtail tail 0 cparasitic C=5f

* Next stage: one clkgen gate input on BIASOK
XMbp biasokb biasok vbat vbat sg13_hv_pmos w=1u l=1u ng=1 m=1
XMbn biasokb biasok 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1

* Trapezoidal integration leaves a slow drift on the source currents of the PSP
* devices, which the cell current would read. Gear does not.
.option method=gear reltol=1e-4

.control
save i(vtail) i(vbat) v(vbat) v(biasok)

* Case a: EN edge with the cell at vdd
tran 5n 9u
meas tran vcell_a find v(vbat) at=8.9u
meas tran ioff_a find i(vbat) at=0.9u
meas tran ifinal_a find i(vtail) at=8.9u
meas tran icell_a find i(vbat) at=8.9u
let err_a = abs(i(vtail) / ifinal_a - 1)
meas tran tout_a when err_a=0.05 cross=last
meas tran tok_a when v(biasok)=vcell_a/2 rise=1
meas tran tokl_a when v(biasok)=vcell_a/2 rise=last
meas tran iok_a find i(vtail) at=tok_a
let t_settle_en_us = (tout_a - 1u) * 1e6
let t_biasok_en_us = (tok_a - 1u) * 1e6
let biasok_late_en_us = (tokl_a - tok_a) * 1e6
let biasok_pct_en = iok_a / ifinal_a * 100
let i_tail_ua = ifinal_a * 1e6
let i_bias_ua = (-icell_a - ifinal_a) * 1e6
let i_off_na = -ioff_a * 1e9

* Keep case a across the reset
set settle_en = "$&t_settle_en_us"
set biasok_en = "$&t_biasok_en_us"
set late_en = "$&biasok_late_en_us"
set pct_en = "$&biasok_pct_en"
set tail_ua = "$&i_tail_ua"
set bias_ua = "$&i_bias_ua"
set off_na = "$&i_off_na"

* Case b: cell ramp with EN tied high
alterparam vcell0=0
alterparam ten=10u
reset
tran 5n 19u
meas tran vcell_b find v(vbat) at=18.9u
meas tran ifinal_b find i(vtail) at=18.9u
let err_b = abs(i(vtail) / ifinal_b - 1)
meas tran tout_b when err_b=0.05 cross=last

* Read BIASOK against half the cell once the cell passes 0.9 V
* Below about 0.6 V no device conducts and BIASOK floats with the cell.
let okm_b = v(biasok) - v(vbat) / 2
meas tran t09_b when v(vbat)=0.9 rise=1
set from_b = "$&t09_b"
meas tran tok_b when okm_b=0 rise=1 from=$from_b
meas tran tokl_b when okm_b=0 rise=last from=$from_b
meas tran iok_b find i(vtail) at=tok_b
meas tran vbat_biasok find v(vbat) at=tok_b

* Count from the end of the ramp
* A tail current that settles while the cell is still rising counts as 0.
let t_settle_ramp_us = max(0, (tout_b - 11u) * 1e6)
let t_biasok_ramp_us = (tok_b - 11u) * 1e6
let biasok_late_ramp_us = (tokl_b - tok_b) * 1e6
let biasok_pct_ramp = iok_b / ifinal_b * 100

* Report
let t_settle_en_us = $settle_en
let t_biasok_en_us = $biasok_en
let biasok_late_en_us = $late_en
let biasok_pct_en = $pct_en
let i_tail_ua = $tail_ua
let i_bias_ua = $bias_ua
let i_off_na = $off_na
let t_settle_us = max(t_settle_en_us, t_settle_ramp_us)
print t_settle_us
print t_settle_en_us t_settle_ramp_us
print t_biasok_en_us t_biasok_ramp_us vbat_biasok
print biasok_pct_en biasok_pct_ramp biasok_late_en_us biasok_late_ramp_us
print i_tail_ua i_bias_ua i_off_na
rusage time
.endc
.end
