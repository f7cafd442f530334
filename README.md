# bafsc

bafsc is a 2:1 switched-capacitor step-down converter macro on IHP SG13G2. It
makes a 1.1 V always-on rail from a 2.6 to 3.2 V coin cell at up to 200 uA,
from -20 to 85 C. Regulation is pulse-frequency: at each edge of the 4 MHz
clock a StrongARM latch decides whether the switch cell fires a transfer. At
every enable the macro calibrates its own comparator with a 5-bit trim DAC,
through a successive-approximation search with a majority of three decisions
per bit, and then asserts PGOOD, which releases the load.

Every analog block is built in transistors from the kit's sg13_hv devices,
resistors and capacitors, and sized by gm/ID. The calibration logic is
synthesisable SystemVerilog, which the benches run through ngspice's d_cosim
and Icarus.

## Block diagram

```
 cell domain, VBAT 2.6 to 3.2 V (sg13_hv)                      rail domain, VOUT
 EN ──► bias ──── VBP, BIASOK ─────────────────┐
 VREF, VOUT ──► preamp + trim DAC ── OUTP/OUTN ──► latch ── DEC ──┐
                  ▲ CALV, TRIM[4:0]       EVAL ▲                   │
 CLK ──► clkgen: edge detector, fire flop, ────┘ ◄─────────────────┤
         READY, non-overlap, drivers ── G1..G4 ──► sc_switch (S1..S4, Cfly) ──► VOUT
                  ▲ CALV                                           │
         lvlshift ◄── CAL_R, TRIM_R[4:0], BLEED_R ── bafsc_cal ────┘──► PGOOD
                  ──► CLK_R, DEC_R, RSTN_R ──────►  (SystemVerilog)
```

| Block | Source | Contents |
|---|---|---|
| sc_switch | xschem/sc_switch.sch | S1 to S4 and a 92 pF cap_cmim flying capacitor, series state to charge, parallel state to discharge into VOUT |
| clkgen | xschem/clkgen.sch | Edge detector making EVAL after each CLK edge, decision register, phase flop, READY flag, non-overlap and drivers |
| preamp | xschem/preamp.sch | PMOS input pair, NMOS diode loads, input switches for calibration, 5-bit steering trim DAC and a half-step unit active only during the search |
| latch | xschem/latch.sch | PMOS-input StrongARM latch and SR latch |
| bias | xschem/bias.sch | Beta multiplier on a kit poly resistor, start-up, power-down and BIASOK |
| lvlshift | xschem/lvlshift.sch | Up-shifters for CAL, TRIM and BLEED, down-shifters for CLK, DEC and reset |
| bafsc_cal | rtl/bafsc_cal.sv | Search, majority vote, bleed after calibration and PGOOD |
| bafsc | spice/bafsc.spice | Top level, hand-written |

## Results

Every figure below comes from the schematic, because no layout is drawn yet.
All come from one run, `signoff run signoff/bafsc.toml` as .ci/run calls it on
a clean clone of commit 7174e21. Where a row has seeds or several corners,
the worst value is given with the run that made it. The last column is the
sign-off's own word. A row that is not met, and every row whose bench is not
built yet, is listed in signoff/pending. The verdict of that run was SIGNOFF
OPEN, so the design is not signed off.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Rail held within 2 % at 200 uA after start-up, typical corner | at most 22 mV | 0.41422 mV | tt vdd=3.0 | met on the schematic |
| Rail held within 2 % at 200 uA after start-up, every corner, cell 2.6 and 3.2 V, every seed | at most 22 mV | 6.5497 mV | ss_cold vdd=3.2 sample 3 | met on the schematic |
| Mean rail error after calibration, 200 uA, cell 2.6 and 3.2 V, worst of the seeds | at most 20 mV | 6.5497 mV | ss_cold vdd=3.2 sample 3 | met on the schematic |
| Comparator offset after calibration, each seed | at most 3 mV | 1.099 mV | tt sample 3 | met on the schematic |
| Efficiency at 200 uA, cell 3.0 V | at least 55 % | 54.077 % | ff_hot vdd=3.0 | missed on the schematic |
| Rail ripple at 200 uA, cell 3.2 V, peak to peak, every seed | at most 30 mV | 24.243 mV | ss_cold vdd=3.2 sample 1 | met on the schematic |
| Enable to calibration done and rail within 2 %, cell 2.6 and 3.2 V, every seed | at most 25 us | 13.652 us | ff_hot vdd=2.6 sample 1 | met on the schematic |
| Controller current from the cell at 3.0 V, no load (mean over a window with no transfer) | at most 30 uA | 20.371 uA | tt iload=0 | met on the schematic |
| Comparator offset before calibration (trim at mid-code), each seed; printed only | no limit | -1.3705 mV | tt sample 1 | measured on the schematic (stretch) |
| Efficiency at 200 uA, cell 2.6 V, typical | at least 65 % | 63.166 % | tt vdd=2.6 | missed on the schematic (stretch) |
| Comparator input-referred noise, an estimate from .noise | at most 0.5 mV | 0.15546 mV | ff_hot | met on the schematic (stretch) |
| Bias within 5 % of its final current after enable or a cell ramp | at most 3 us | 0.63448 us | ss_cold | met on the schematic |
| Model against transistors: mean rail error at 200 uA, same corner | at most 5 mV | - | - | not measured |
| Self-checking bench around the model of the calibration logic: failures | at most 0 | - | - | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 | - | - | not measured |
| Routed logic, worst setup slack at the slow and fast Liberty corners, 5 % derate | at least 0 ns | - | - | not measured |
| Routed logic, worst hold slack at the slow and fast Liberty corners, 5 % derate | at least 0 ns | - | - | not measured |
| Routed logic: routing and design-rule violations | at most 0 | - | - | not measured |
| Highest rail from EN falling after PGOOD until 3 us after PGOOD returns | at most 1.15 V | 1.1177 V | ff_hot | met on the schematic |
| PGOOD back after EN returns high, from EN rising | at most 25 us | 7.3084 us | ff_hot | met on the schematic |
| PGOOD after a cell ramp from 0 in 10 us with EN tied high, from the cell reaching its final voltage | at most 25 us | 8.9141 us | ss_cold | met on the schematic |
| Enable to calibration done and rail within 2 %, cell 3.2 V, 2 uA load | at most 25 us | 11.402 us | ff_hot iload=2e-06 vdd=3.2 | met on the schematic |
| Rail error when PGOOD rises, cell 3.2 V, 2 uA load | at most 22 mV | 1.7206 mV | ff_hot iload=2e-06 vdd=3.2 | met on the schematic |
| Comparator offset after calibration with a bench offset of 0.55 or 1.45 trim steps, no mismatch | at most 3 mV | 0.464 mV | ff_hot offset_steps=0.55 | met on the schematic |
| Enable to calibration done and rail within 2 %, cell 3.2 V, 2 uA load, bench offset of 9 trim steps | at most 25 us | 11.403 us | ss_cold iload=2e-06 offset_steps=9 vdd=3.2 | met on the schematic |
| Rail error when PGOOD rises, cell 3.2 V, 2 uA load, bench offset of 9 trim steps | at most 22 mV | 0.98612 mV | ss_cold iload=2e-06 offset_steps=9 vdd=3.2 | met on the schematic |

## Macro ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VBAT | supply | 2.6 to 3.2 V | Cell |
| VSS | supply | 0 | Ground |
| VOUT | inout | 1.1 V | Rail output and the comparator's sense input |
| VREF | input | 1.1 V | Reference, high impedance |
| CLK | input | 0 / VBAT | 4 MHz clock from the always-on oscillator |
| EN | input | 0 / VBAT | Enable, active high, taken as a level. Each rise starts a start-up and a calibration |
| PGOOD | output | 0 / VOUT | High once calibration is done and the rail has been bled to its threshold. It releases the load |

EN must rise only once VREF and CLK have settled. Where EN is tied to the
cell, VREF and CLK must settle before BIASOK rises, which takes about 1 us
after the cell reaches 2.6 V. The macro cannot tell a reference that is
still rising from a valid one, and the logic leaves reset on two "above"
decisions against it.

## Operation

1. EN rises. The bias starts and BIASOK follows. Until READY the trim is at
   mid-code (10000), and transfers fire from two clocks after BIASOK.
2. The rail rises from zero. Two consecutive "above" decisions set READY,
   which releases the logic's reset.
3. The logic raises CAL, which ties the preamplifier's inputs to VREF, and
   searches from the MSB. Each bit takes three decisions and keeps the
   majority. No transfer fires while CALV is high.
4. The logic drops CAL, discards two decisions and turns on a 200 uA bleed on
   VOUT. The first "below" decision turns the bleed off and asserts PGOOD.
5. EN falling resets READY, the logic and PGOOD, turns every switch off and
   powers the bias down.

## Using it

You need Debian with ngspice 45, xschem, Icarus Verilog and the IHP SG13G2
kit under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command
that judges the project. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list.

Run the converter at the typical corner (3.0 V, 200 uA), print its figures
and write doc/startup.png:

    make converter

Run the unit tests and the sign-off of every configuration in signoff/:

    make test

Both install the Python packages in requirements.txt first. `make gmid`
sweeps the devices again and rewrites the gm/ID tables and gmid/sizes.txt,
which are generated files. `make netlist` netlists the leaf schematics and
copies them over netlist/, which the sign-off compares with a fresh build.

![Start-up at the typical corner](doc/startup.png)

doc/startup.png is drawn by benches/plot_startup.py from the converter run of
row function_typical in the run above (tt, 3.0 V, 200 uA, schematic).

## Benches

| Bench | Deck | What it measures |
|---|---|---|
| converter | benches/converter.sp | Start-up from EN, calibration, PGOOD, released load, regulation |
| reenable | benches/reenable.sp | EN low for 2 us after PGOOD, then a second start-up |
| cellramp | benches/cellramp.sp | Cell from 0 in 10 us with EN tied high |
| calibration | benches/calibration.sp | Offset before and after the search, trim step and range |
| noise | benches/noise.sp | Comparator input noise, an estimate from .noise |
| bias_start | benches/bias_start.sp | Bias start-up from EN and from a cell ramp |

Every converter deck limits the time step to 0.5 ns and runs with the
trapezoidal method, because larger steps across an EVAL edge stopped the
transient (doc/failures.rst). In the run above each ngspice run had a core
of its own, eight at a time. A converter run took 6.3 to 7.9 minutes (32
runs, 226 minutes in all), a re-enable or cell-ramp run 6.4 to 9.1 minutes,
a calibration run 2.2 to 3.2 minutes (32 runs, 83 minutes), and the noise and
bias runs a few seconds each. The whole of .ci/run took 47 minutes.

## Not built yet

The following are on the pending list (signoff/pending) and are not built:
the Python model of rail error and ripple and its bench, the logic's
self-checking bench and reset test, the OpenROAD flow of the logic, the drawn
and extracted core, the datasheet, and the four planted faults. A script of
the project's own for the kit's LU.b rule and the wide-metal spacing rules is
not written, because there is no layout yet to measure.

## Documents

- doc/design_review.rst: the review findings and the test or run that covers
  each.
- doc/failures.rst: each design failure met while building, with its cause
  and fix.
