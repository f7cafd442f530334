* bafsc bench helpers

* Smooth threshold for bench sources
* A hard step in a behavioural source can stop the transient with "timestep too small".
.func high(x) {0.5 * (1 + tanh(x / 0.01))}

* Bench offset on a preamplifier output, v(GAIN) DAC units
* A copy of the LSB sink, with its drain held at the sink's own drain voltage, sets
* the unit, so the offset tracks the corner's trim step. A positive gain takes current
* from OUTP and raises the comparator's trip point.
.subckt offset_mirror OUTP U0 NB GAIN
emunit src 0 U0 0 1
vmunit src unit 0
xmunit unit NB 0 0 sg13_hv_nmos w=0.5u l=7.6u ng=1 m=1
hunit iunit 0 vmunit 1
boffset OUTP 0 i = v(iunit) * v(GAIN)
.ends offset_mirror
