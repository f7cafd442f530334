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
linear in the code. The preamplifier output settled to 0.7 mV of residual
before the next edge, which is inside the offset budget.

Logic bridge and bleed
----------------------

An adc_bridge with different low and high thresholds gave Icarus an unknown
input between them, which read as two rising edges on one clock edge. Both
thresholds are now 0.55 V. The bleed device was sized for 200 uA at tt at L
0.45 um and gave 163 uA at L 1 um. It is now 16 um wide (200 uA at tt, 143 uA
at ss_cold, 258 uA at ff_hot, from a DC run of the device alone).
