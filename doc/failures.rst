Design failures
===============

Each note gives a failure met while the macro was built, its cause and the fix.
The runs are schematic runs at the corner named.

Transient stops in the logic and analog leaves
----------------------------------------------

Converter and comparator runs at tt stopped with "timestep too small" or NaN
a few microseconds after enable, in gates with sg13_hv devices of L 0.45 to
0.6 um. The PSP model's impact-ionisation current grows steeply at short L
and high drain voltage, and the Newton iteration did not converge on it. The
power switches alone, driven by ideal gate pulses through 200 ohm, ran
cleanly at short L. Every sg13_hv device in clkgen, preamp, latch, bias and
lvlshift now has L of 1 um or more. Only the four switches of sc_switch stay
at 0.5 and 0.6 um.

Down-shifter with a pmos gate above its well
--------------------------------------------

The first down-shifter was an inverter on the rail whose input came from the
VBAT domain. Its pmos saw a gate up to 2 V above its source and well, and the
kit's PSP capacitance evaluation returned NaN there (a known glitch of the
kit's models). The down-shifter is now a cross-coupled pmos pair on the rail
pulled down by nmos driven from the signal and from its VBAT-domain
complement, with an output inverter on the rail. No rail-domain pmos gate sees
a VBAT-level signal.

EVAL width depended on the edge
-------------------------------

The delay line of the edge detector used an unbalanced long inverter, so the
EVAL pulse after a rising CLK edge was longer than after a falling one. The
delay now comes mostly from a kit rhigh resistor into a cap_cmim, so both
edges see the same RC.

Flying capacitor bottom plate below ground
------------------------------------------

At start-up CB dipped to -1 V when S3 was as strong as S4, because S3
connected CT to the rail before S4 held CB at ground. S4 now turns on first
(G3 waits until G4 is sensed high), and S3 (50 um) is kept weaker than S4
(100 um). The converter bench prints the lowest CB voltage of every run.

Flip-flop reset polarity
------------------------

The clkgen flip-flop's master latch released its reset on the wrong level of
RN, so the phase flop came out of reset in the state that fires. The master
NAND now takes RN directly.

BIASOK high during a cell ramp
------------------------------

With EN tied to the cell, the NOK node of the bias followed the long leaker's
channel charge during a 10 us cell ramp, and BIASOK went high before the bias
current was up. A 63 fF cap_cmim from NOK to VBAT now holds NOK near the cell.

Bias resistor off by 15 %
-------------------------

The rppd length taken straight from the gm/ID tables gave a bias current 15 %
low. The tables are at VDS 0.6 V, while the core devices sit at about 2 V. The
length now includes the VGS difference with DIBL and a body factor of 1.3.

Comparator memory and kick
--------------------------

The SR latch after the StrongARM latch kept the last decision when both
outputs reset, so a weak input repeated the previous decision. Both latch
outputs now reset to the same state every cycle. The kick of the latch input
pair on the preamplifier depended on the trim code, because the DAC units
used different finger counts. Every DAC unit is now one finger, so the kick is
linear in the code.

Preamplifier settling and latch current at L 1 um
-------------------------------------------------

After the move to L 1 um the DAC's steering switches, one finger per unit
(16 for the MSB), carried about half of the preamplifier's output capacitance.
The output pole fell to 6 MHz, and a step from 20 mV to -1 mV left 2.0 mV at
the next edge at tt (4 to 6 mV at ss_cold), so the next decision was wrong.
Each bit now has one 0.3 um switch. The pole is 9.1 MHz and the residual 0.51
mV at ss_cold (comparator bench). The cost is DAC linearity: DNL 0.30 LSB at
tt against 0.08 before, still monotonic. The latch, with W and L both doubled,
drew 2.18 uA at tt against its 1 uA budget. It was resized to 1.11 uA, with a
decision time of 7.4 ns at 1 mV at ss_cold against 10 ns.

Comparator bench started balanced
---------------------------------

The first bisection trial of the comparator bench sat exactly on the balanced
point, and the operating point left the SR latch balanced too. The run stopped
with "timestep too small" and the decision-time measure failed. The bench now
sets the SR latch with .ic and keeps its bounds 0.1 mV off the centre.

Noise analysis under KLU
------------------------

ngspice stops .noise when KLU is on, and the sign-off turns KLU on for every
deck. The noise deck selects the Sparse solver itself. A run without KLU gave
the same figure to six digits at every corner.

Converter stops at the end of EVAL
----------------------------------

Whole-converter runs with the gear method stopped with "timestep too small"
about 30 ns after a clock edge, where the delayed clock ends EVAL. Newton
failed 1414 times at the last time point and ngspice recorded no node. The
stop moved with the tolerances and the bridge delays (1.0, 1.8, 5.8, 6.3 or
10.1 us) and came at every load, so it is numerical. A shunt of 1e12 ohm on
every node and a larger gmin did not remove it.

The trapezoidal method alone ran the typical case through, but still stopped
at 2 uA and 3.2 V at ss_cold (4.5 us, at an EVAL edge during calibration),
at 200 uA and 3.2 V at ff_hot (20.7 us) and in the re-enable deck at ff_hot
(18.4 us). With loose local-error control (reltol 1e-3, trtol 7) one time step
of about 1.4 ns could take a whole EVAL edge, and the coupling then pushed the
floating stack nodes of the NOR gates, the edge detector and the latch 0.2 to
0.3 V past the rails. The kit's PSP models add gate, bulk and junction
resistor nodes to every device (3941 equations here), so such a step leaves
Newton far from the answer.

A 1 ns limit on the time step, with method=trap, ran the four failing cases
and the typical case through, in 6 to 9 minutes each with ten runs sharing
eight cores. In the first whole sign-off run with that limit, 2 of the 32
converter runs still stopped, both at tt (2.6 V seed 1 at 7.99 us, 3.2 V
seed 4 at 8.86 us), 7 to 10 ns after a clock edge during calibration, where
the latch decides on nearly balanced inputs. Both ran through with gear and
a 1 ns limit, and with trap and a 0.5 ns limit, and the two agree within
0.1 mV on the rail error, 1.4 mV on the ripple and 0.05 points on the
efficiency. Every converter
deck now limits the step to 0.5 ns and runs with method=trap. At tt, trap
and gear agree on the start-up time within 0.1 ns, on the rail error within
0.9 mV and on the efficiency within 0.3 points. The 1e12 ohm shunt stays and
draws 1 pA per volt.

Half step of the wrong sign
---------------------------

The fixed half-step unit was taken off OUTP while CALV was high, which moved
the trip point half a step toward "above" during the search. The search keeps
each bit while the majority says "below", so it ends on the highest code that
still reads "below", and the residual in regulation was 0.5 to 1.5 steps of
one sign (2.65 mV, 1.4 steps, at tt in the calibration bench). The unit now
sits on OUTP only while CALV is high, so the search trip is half a step toward
"below" and the residual lies within half a step of zero, plus DNL.

Logic bridge and bleed
----------------------

An adc_bridge with different low and high thresholds gave Icarus an unknown
input between them, which read as two rising edges on one clock edge. Both
thresholds are now 0.55 V. The bleed device was sized for 200 uA at tt at L
0.45 um and gave 163 uA at L 1 um. It is now 16 um wide (200 uA at tt, 143 uA
at ss_cold, 258 uA at ff_hot, from a DC run of the device alone).

Converter bench offset on a floating node
-----------------------------------------

The first light-load runs with a bench offset of 9 trim steps gave the same
figures as the runs without it, to five digits. The offset current was tied to
xdut.xpre.outp, but OUTP is a port of the preamplifier, so its node in the
macro is xdut.outp, and ngspice made a new floating node of the other name.
The source now feeds xdut.outp. With the offset acting, the rail reaches
1.141 V before calibration at ss_cold, 3.2 V and 2 uA (1.121 V without it),
and the bleed brings it to within 1.0 mV of VREF when PGOOD rises.
