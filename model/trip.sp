bafsc model block run: trip point of one trim code

* A copy of the preamplifier with the code forced and CALV low. A slow servo moves
* its input until the output difference is zero, so the input settles on the
* comparator's trip point. The latch adds no offset without mismatch, and its gates
* draw no DC current, so it is left out.
.param vdd=3.0 vref=1.1
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0
.param tstop=1.5u

* Cell, bias and reference
vbat vbat 0 {vdd}
xbias vbat 0 vbat vbp biasok bias
vrefs vref 0 {vref}

* Code under test
vcalv calv 0 0
vt4 trim4 0 {vdd * bit4}
vt3 trim3 0 {vdd * bit3}
vt2 trim2 0 {vdd * bit2}
vt1 trim1 0 {vdd * bit1}
vt0 trim0 0 {vdd * bit0}
xpre vbat 0 vin vref calv trim4 trim3 trim2 trim1 trim0 vbp outp outn preamp

* Servo with a loop time constant near 100 ns, slow against the preamplifier
bservo 0 servo i = -0.7u * (v(outp) - v(outn))
cservo servo 0 1p
rservo servo 0 1G
bvin vin 0 v = {vref} + max(min(v(servo), 0.08), -0.08)

.save v(vin) v(outp) v(outn)

.csparam tstopc={tstop}
.csparam vrefc={vref}

.tran 5n {tstop} 0 5n

.control
run
rusage time tranpoints
let tend = tstopc - 10n
meas tran trip_v find v(vin) at=$&tend
meas tran unbalance_v find v(outp) at=$&tend
meas tran outn_v find v(outn) at=$&tend
let trip_mv = (trip_v - vrefc) * 1e3
let unbalance_mv = (unbalance_v - outn_v) * 1e3
print trip_mv unbalance_mv
.endc
.end
