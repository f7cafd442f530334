# bafsc

bafsc is a 2:1 switched-capacitor step-down converter macro on IHP SG13G2. It
makes a 1.1 V always-on rail from a 2.6 to 3.2 V coin cell at up to 200 uA,
from -20 to 85 C. Regulation is pulse-frequency: at each edge of the 4 MHz
clock a StrongARM latch behind a preamplifier decides whether the switch cell
fires a transfer. At every enable the macro calibrates its own comparator
with a 5-bit trim DAC, through a successive-approximation search with a
majority of three decisions per bit, and then asserts PGOOD, which releases
the load.

Every analog block is built in transistors from the kit's sg13_hv devices,
resistors and capacitors, and sized by gm/ID. The preamplifier with its trim
DAC and the latch are drawn in Magic, and every figure of the macro simulates
them extracted. The calibration logic is synthesisable SystemVerilog, which
the benches run through ngspice's d_cosim and Icarus.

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
 VBAT ── decap: 4.7 ohm + 46 pF ── VSS
```

| Block | Source | Contents |
|---|---|---|
| sc_switch | xschem/sc_switch.sch | S1 to S4 and a 92 pF cap_cmim flying capacitor, series state to charge, parallel state to discharge into VOUT |
| clkgen | xschem/clkgen.sch | Edge detector making EVAL after each CLK edge, CALV resampling, phase flop, READY flag, non-overlap and drivers |
| preamp | xschem/preamp.sch, layout/preamp.tcl | PMOS input pair, NMOS loads, input switches for calibration, 5-bit steering trim DAC and a half-step unit active only during the search |
| latch | xschem/latch.sch, layout/latch.tcl | PMOS-input StrongARM latch and SR latch |
| bias | xschem/bias.sch | Beta multiplier on a kit poly resistor, start-up, power-down and BIASOK |
| decap | xschem/decap.sch | 46 pF of cap_cmim behind 4.7 ohm of rsil from VBAT to VSS, which damps the VBAT bond wire and keeps the transfer pulses on the die |
| lvlshift | xschem/lvlshift.sch | Up-shifters for CAL and TRIM, forced to mid-code until release, down-shifters for CLK, DEC and reset, and the bleed |
| bafsc_cal | rtl/bafsc_cal.sv | Search, majority vote, bleed after calibration and PGOOD |
| bafsc | spice/bafsc.spice | Top level, hand-written |

## Results

All figures come from the last CI run (`.ci/run` on a clean clone of commit
c43548b, 37 min 17 s on eight cores; the CI run of 5061e5b gave every figure
the same), which ended in SIGNOFF PASS for bafsc,
for the drawn preamplifier and for the drawn latch. The macro's rows simulate
the bias, clock generator, switch cell, level shifters and on-chip decoupling
from their schematics and the preamplifier and latch from their extracted
layouts (capacitance only), with the calibration logic in Icarus through
d_cosim, fed from the cell fixture below. The model rows come from the
regulation model (model/), fed by block runs at the same corner, and the logic
rows from the logic's own benches and the kit's OpenROAD flow. Where a row has
seeds or several corners, the worst value is given with the run that made it.
The drawn blocks' rows hold at five corners: tt, ss_cold, ff_hot, sf_cold (slow
nmos, fast pmos, -20 C, 3.2 V) and fs_hot (fast nmos, slow pmos, 85 C, 2.6 V).
Outside the sign-off, `make crossings` at commit 5061e5b ran the macro and
each block's shortest bench at sf and fs, -20 and 85 C, 2.6 and 3.2 V, at
ss, 85 C, 2.6 V and at the crossings of passives against transistors: every
row held (largest switch voltage 3.207 V, slowest latch decision 5.93 ns at
ss, 85 C, 2.6 V; doc/crossings.rst).
The four planted faults were caught: a bias start-up slip by bias_startup, a
doubled Cfly in the switch cell by model_ripple, a vote that ignores the third
decision by logic_bench, and a missing well tie in the latch layout by LVS.
doc/datasheet.rst gives every row by corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Rail held within 2 % at 200 uA after start-up, typical corner | at most 22 mV | 0.7575 mV | tt vdd=3.0 | met |
| Rail held within 2 % at 200 uA after start-up, every corner, cell 2.6 and 3.2 V, every seed | at most 22 mV | 5.547 mV | ss_cold vdd=3.2 sample 1 | met |
| Mean rail error after calibration, 200 uA, cell 2.6 and 3.2 V, worst of the seeds | at most 20 mV | 5.547 mV | ss_cold vdd=3.2 sample 1 | met |
| Comparator offset after calibration, each seed | at most 3 mV | 0.7875 mV | tt sample 2 | met |
| Efficiency at 200 uA, cell 3.0 V | at least 55 % | 60.5 % | ff_hot vdd=3.0 | met |
| Rail ripple at 200 uA, cell 3.2 V, peak to peak, every seed | at most 30 mV | 21.03 mV | tt vdd=3.2 sample 3 | met |
| Enable to calibration done and rail within 2 %, cell 2.6 and 3.2 V, every seed | at most 25 us | 13.9 us | ff_hot vdd=2.6 sample 1 | met |
| Controller current from the cell at 3.0 V, no load (mean over a window with no transfer) | at most 30 uA | 9.912 uA | tt iload=0 | met |
| Comparator offset before calibration (trim at mid-code), each seed; printed only | no limit | -6.604 mV | ss_cold sample 8 | printed (stretch) |
| Efficiency at 200 uA, cell 2.6 V, typical | at least 65 % | 69.9 % | tt vdd=2.6 | met (stretch) |
| Comparator input-referred noise, an estimate from .noise | at most 0.5 mV | 0.1407 mV | ff_hot | met (stretch) |
| Bias within 5 % of its final current after enable or a cell ramp | at most 3 us | 0.6351 us | ss_cold | met |
| Model against transistors: mean rail error at 200 uA, same corner | at most 5 mV | 1.754 mV | tt | met, model |
| Self-checking bench around the model of the calibration logic: failures | at most 0 | 0 | Icarus | met, RTL in Icarus |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 | Icarus | met, RTL in Icarus |
| Routed logic, worst setup slack at the slow and fast Liberty corners, 5 % derate | at least 0 ns | 84.04 ns | slow and fast Liberty | met, routed logic |
| Routed logic, worst hold slack at the slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.1802 ns | slow and fast Liberty | met, routed logic |
| Routed logic: routing and design-rule violations | at most 0 | 0 | slow and fast Liberty | met, routed logic |
| Efficiency at 200 uA, cell 3.0 V, with the margin the block budgets give | at least 58 % | 60.5 % | ff_hot vdd=3.0 | met |
| Lowest voltage on CB over the run, start-up included, cell 2.6 and 3.2 V, every seed | at least -0.3 V | -0.2138 V | ff_hot vdd=3.2 sample 1 | met |
| Lowest voltage on CB over the run, start-up included, cell 3.0 V | at least -0.3 V | -0.1995 V | ff_hot vdd=3.0 | met |
| Lowest voltage on CB over the run, 2 uA load, cell 3.2 V | at least -0.3 V | -0.2134 V | ff_hot iload=2e-06 vdd=3.2 | met |
| Lowest voltage on CB through a re-enable | at least -0.3 V | -0.2134 V | ff_hot | met |
| Lowest voltage on CB through a cell ramp | at least -0.3 V | -0.07825 V | ff_hot | met |
| Highest rail from EN falling after PGOOD until 1 us after PGOOD returns | at most 1.15 V | 1.128 V | ff_hot | met |
| PGOOD back after EN returns high, from EN rising | at most 25 us | 7.796 us | ff_hot | met |
| PGOOD after a cell ramp from 0 in 10 us with EN tied high, from the cell reaching its final voltage | at most 25 us | 8.914 us | ss_cold | met |
| PGOOD from power-up with READY, CALV and BIASOK starting high, cell up and EN tied high | at most 25 us | 12.35 us | ss_cold | met |
| Lowest voltage on CB through the forced start | at least -0.3 V | -0.1451 V | ss_cold | met |
| Enable to calibration done and rail within 2 %, cell 3.2 V, 2 uA load | at most 25 us | 11.4 us | ff_hot iload=2e-06 vdd=3.2 | met |
| Rail error when PGOOD rises, cell 3.2 V, 2 uA load | at most 22 mV | 4.432 mV | ff_hot iload=2e-06 vdd=3.2 | met |
| Enable to calibration done and rail within 2 %, cell 3.2 V, 2 uA load, bench offset of 9 trim steps | at most 25 us | 11.15 us | ss_cold iload=2e-06 offset_steps=9 vdd=3.2 | met |
| Rail error when PGOOD rises, cell 3.2 V, 2 uA load, bench offset of 9 trim steps | at most 22 mV | 3.035 mV | ss_cold iload=2e-06 offset_steps=9 vdd=3.2 | met |
| Comparator offset after calibration with a total offset 0.05 step either side of a rounding boundary, no mismatch | at most 3 mV | 1.087 mV | ff_hot offset_steps=1.45 | met |
| Model: rail ripple at 200 uA, typical corner, cell 3.0 V, peak to peak | at most 30 mV | 18.82 mV | tt | met, model |
| Largest switch voltage of S1 to S4 over the run, start-up included, cell 2.6 and 3.2 V, every seed | at most 3.3 V | 3.207 V | ss_cold vdd=3.2 sample 2 | met |
| Largest switch voltage of S1 to S4 over the run, start-up included, cell 3.0 V | at most 3.3 V | 3.01 V | ss_cold vdd=3.0 | met |
| Largest switch voltage of S1 to S4 over the run, start-up included, cell 2.6 V, no mismatch | at most 3.3 V | 2.605 V | tt vdd=2.6 | met |
| Largest switch voltage of S1 to S4 over the run, start-up included, cell 3.0 V, no load | at most 3.3 V | 3.005 V | tt iload=0 | met |
| Largest switch voltage of S1 to S4 over the run, 2 uA load, cell 3.2 V | at most 3.3 V | 3.206 V | ss_cold iload=2e-06 vdd=3.2 | met |
| Largest switch voltage of S1 to S4 over the run, 2 uA load, cell 3.2 V, bench offset of 9 trim steps | at most 3.3 V | 3.206 V | ss_cold iload=2e-06 offset_steps=9 vdd=3.2 | met |
| Largest switch voltage of S1 to S4 through a re-enable | at most 3.3 V | 3.206 V | ff_hot | met |
| Largest switch voltage of S1 to S4 through a cell ramp | at most 3.3 V | 3.207 V | ff_hot | met |
| Largest switch voltage of S1 to S4 through the forced start | at most 3.3 V | 2.618 V | ss_cold | met |
| Largest switch voltage of S1 to S4 over the model bench's converter run | at most 3.3 V | 3.206 V | ff_hot | met |
| Mean rail error at 200 uA, cell 3.2 V, with a +3 mV residual offset switched in after CAL_DONE | at most 20 mV | 8.897 mV | ss_cold residual_mv=3 vdd=3.2 | met |
| Largest switch voltage of S1 to S4 over the worst-residual run | at most 3.3 V | 3.206 V | ss_cold residual_mv=3 vdd=3.2 | met |
| Mean rail error at 200 uA, cell 3.0 V, with 1 nH of VBAT bond wire | at most 20 mV | 0.7506 mV | tt lbond=1e-09 vdd=3.0 | met |
| Largest switch voltage of S1 to S4 with 1 nH of VBAT bond wire, cell 3.0 V | at most 3.3 V | 3.005 V | tt lbond=1e-09 vdd=3.0 | met |
| Lowest voltage at the VBAT pin over the run with no decoupling capacitor, cell 2.6 V at -20 C | at least 2.2 V | 2.28 V | ss_cold cdec=0 vdd=2.6 | met |
| Falls of BIASOK after it first rises, with no decoupling capacitor, cell 2.6 V at -20 C | at most 0 | 0 | ss_cold cdec=0 vdd=2.6 | met |
| Enable to calibration done and rail within 2 % with no decoupling capacitor, cell 2.6 V at -20 C | at most 25 us | 12.65 us | ss_cold cdec=0 vdd=2.6 | met |
| Mean rail error at 200 uA with no decoupling capacitor, cell 2.6 V at -20 C | at most 20 mV | 1.568 mV | ss_cold cdec=0 vdd=2.6 | met |
| Largest switch voltage of S1 to S4 with no decoupling capacitor, cell 2.6 V at -20 C | at most 3.3 V | 2.609 V | ss_cold cdec=0 vdd=2.6 | met |
| Preamplifier differential gain at its balance point, trim at mid-code, latch in reset as the load | at least 10 | 12.36 | ss_cold | met, extracted block |
| Preamplifier -3 dB bandwidth at its balance point with the latch as the load, so that it settles well within the 125 ns between decisions | at least 5 MHz | 7.66 MHz | ss_cold | met, extracted block |
| Latch decision time at 1 mV on its inputs, from EVAL rising to DEC, the slower of the two signs | at most 10 ns | 5.245 ns | fs_hot | met, extracted block |

## Using it

You need Debian with ngspice 45, xschem, Icarus Verilog, Magic, KLayout,
OpenROAD and Yosys with OpenROAD-flow-scripts under FLOW_HOME (default
/opt/orfs/flow), the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), and
`signoff`, the sign-off command that judges the project. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list (signoff/pending).

Run the converter once at the typical corner (3.0 V, 200 uA, drawn blocks
extracted), print its figures and write doc/startup.png:

    make converter

Run the unit tests and the sign-off of every configuration in signoff/:

    make test

Both install the Python packages in requirements.txt into a virtual
environment, build/venv, which every recipe puts first on PATH (the sign-off's
post scripts included), and build everything first: the netlists of the leaf
schematics, the logic for d_cosim, and the layouts of the drawn blocks with
their extracted netlists. Debian's own python3 and python3-venv are all that
the set-up needs from the system's Python.

Further targets write records that are too long for CI. Their outputs are
committed, and each says which run made it:

| Target | Writes | What |
|---|---|---|
| make blocks | doc/block_currents.rst | Each block's cell current at tt, 3.0 V, no load and 200 uA, and the clock generator's energy per transfer |
| make crossings | doc/crossings.rst | Each block's shortest bench at the crossings of the ranges (fast and hot at 2.6 V, passives against transistors) |
| make gmid | gmid/tables, gmid/sizes.txt | gm/ID tables of the sg13_hv devices, and the sizes of the preamplifier and bias |
| make netlist | netlist/ | The leaf netlists, which the sign-off compares with a fresh build |
| make layout-plot | doc/layout.png | Both drawn blocks side by side |
| make model-records | doc/model_sweep.csv, doc/model_records.rst | The model's rail error and ripple against cell voltage and load at each corner, and the rail error with the worst residual of the 10 calibration seeds |

`make logic_sim`, `make logic_reset` and `make flow` run the calibration
logic's two Icarus benches and the kit's OpenROAD flow on their own, into
build/. After a CI run, `python3 doc/datasheet.py --signoff
build/signoff --run "CI run of commit HASH" --model doc/model_sweep.csv`
rewrites the generated tables and curves of doc/datasheet.rst from that run.

![Start-up at the typical corner](doc/startup.png)

doc/startup.png is drawn by benches/plot_startup.py from the run of
`make converter` at commit 965e372 (0.76 mV rail error, 61.9 %, 17.1 mV
ripple, 244 CPU seconds alone, the same figures as that run in CI).

## Block currents

Each block's current from the cell at tt, 3.0 V, from `make blocks` at commit
5061e5b (benches/blocks.sp, the macro wired block by block with an ammeter in
each block's VBAT, preamplifier and latch extracted, on the cell fixture). The
no-load column is a window of whole clock cycles with no transfer, the 200 uA
column a window of whole transfer cycles. doc/block_currents.rst holds the
record.

| Block | No load | 200 uA | Budget, no load (doc/design.rst) |
|---|---|---|---|
| Bias and start-up | 1.21 uA | 1.21 uA | 2 uA |
| Preamplifier and trim DAC | 4.16 uA | 4.16 uA | 4.5 uA |
| Latch | 1.17 uA | 1.60 uA | 1 uA |
| Clock generator and drivers | 3.27 uA | 8.98 uA | 2.5 uA with the level shifters |
| Level shifters | 0.10 uA | 0.14 uA | |
| Switch cell (S1, the power path) | 0.00 uA | 100 uA | |
| Cell, in all, at the VBAT pin | 9.91 uA | 117 uA | 10 uA |
| Clock generator energy per transfer, switch gates included | | 5.67 pJ | 5 pJ |

The controller current at no load now meets its 10 uA budget. The gate
energy sits above its budget: holding G2 until S1 is off and topping G4 up
after the parallel state's current peak, which keep every switch within its
3.3 V rating, raised it from 5.41 to 5.67 pJ. It is on the pending list as a
budget row. The efficiency rows, which the budget serves, are met with
margin.

## CPU time

The CPU time of each bench in the last CI run (commit c43548b), from each
run's own cpu_s (ngspice's analysis time, or the flow's CPU seconds), with
eight runs sharing the machine's eight cores, beside the CI run of 5061e5b
(the same circuit and decks, every figure the same) and the CI run of
2ce028b, the last before the cell fixture, the switch-voltage changes and the
latch at its rated minimum lengths.

| Bench | Runs | CPU of a run | CPU in all | 5061e5b | 2ce028b |
|---|---|---|---|---|---|
| converter | 29 | 3.0 to 4.7 min | 118.7 min | 146.9 min | 134.2 min |
| lightload | 3 | 2.8 to 4.0 min | 9.8 min | 11.0 min | 10.0 min |
| reenable | 2 | 5.3 to 6.0 min | 11.4 min | 10.4 min | 10.3 min |
| cellramp | 2 | 4.8 to 5.7 min | 10.5 min | 9.3 min | 8.1 min |
| forced | 1 | 3.8 min | 3.8 min | 3.2 min | 3.2 min |
| model | 3 | 4.7 to 5.2 min | 14.6 min | 18.0 min | 16.5 min |
| residual | 3 | 5.4 to 5.7 min | 16.7 min | 13.4 min | (new) |
| bondwire | 1 | 5.9 min | 5.9 min | 5.0 min | (new) |
| nodecap | 1 | 5.8 min | 5.8 min | 4.9 min | (new) |
| calibration | 32 | 0.68 to 1.09 min | 24.4 min | 26.8 min | 31.7 min |
| noise, bias_start, preamp_gain, latch_decision | 16 | under 0.3 min | 1.2 min | 1.3 min | 0.5 min |
| logic_flow | 1 | 1.0 min | 1.0 min | 1.2 min | 1.0 min |
| logic_sim, logic_reset | 2 | 3.3 and 0.5 s | 0.1 min | 0.1 min | 0.1 min |
| In all | 96 | | 223.8 min | 251.3 min | 215.5 min |

The planted faults add one more model run at tt (about 5 min) and a few
seconds of Icarus and bias runs. The whole of .ci/run took 37 min 17 s on
eight cores and 230 CPU minutes of user time. The same decks took 251.3 CPU
minutes of simulation in the CI run of 5061e5b, so one CI run differs from
the next by about 12 %, as the eight runs at once contend for the machine
(the converter at tt, 3.0 V took 246 s in the last run, 282 s in the one
before and 244 s alone in `make converter`). At these figures the simulations alone would take 112 to 126
minutes on a machine with two cores, against CI's limit of 120, and the
design's aim of 200 CPU minutes (doc/design.rst) is not met, so the CPU
budget is on the pending list with its attempts.

The cell fixture alone, timed on one converter run at tt, 3.0 V before any
other change, cost 303.9 against 286.3 CPU seconds (6.2 % more). The final
circuit costs more still at every time point: with the 0.5 ns step limit
that every converter-type deck used before, the tt, 3.0 V run of the CI run's
netlists takes 300.5 s where the circuit of 2ce028b took 249 s alone. The
converter-type decks now cap the step at 4 ns and hold it short only near the
clock edges, through each latch decision and while the bias starts, which
takes 15 % less CPU than the 0.5 ns limit on the same netlists (255 against
300.5 s, runs side by side) and 4.6 % less again where the window ends early
in periods without a transfer. doc/failures.rst gives each attempt with its
figures.

## Layout

![Preamplifier and latch](doc/layout.png)

The preamplifier with its trim DAC (left) and the latch (right) are drawn by
layout/preamp.tcl and layout/latch.tcl, which place the kit's device
generators and draw the wires. The input pair is one row of ten fingers,
dummy, M1, M2, M1, dummy, in its own n-well on TAIL. Each DAC bit is split into
halves mirrored about the array's centre, with dummies at the row ends. Every
nmos row has a substrate tie strip and every pmos row a well tie.
signoff/preamp.toml and signoff/latch.toml hold them to DRC, LVS and one row
each (gain and bandwidth, and decision time at 1 mV), at five corners: the
macro's three and the skewed sf_cold and fs_hot.

Magic extracts every finger as a transistor of its own, and each costs a full
PSP evaluation in every converter run, so layout/merge_fingers.py merges the
preamplifier's parallel fingers back into one instance for each schematic
device (123 transistors into 43, the 12 dummies whose terminals all sit on one
rail left out). The wiring capacitance stays as extracted.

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

EN must rise only once VREF and CLK have settled. The macro has no
undervoltage lock-out. With EN high the bias starts, BIASOK rises and
transfers fire well below 2.6 V. Where EN is tied to the cell, VREF and CLK
must therefore settle before the cell is applied. The macro cannot tell a
reference that is still rising from a valid one, and the logic leaves reset on
two "above" decisions against it.

## Operation

1. EN rises. The bias starts and BIASOK follows. Until READY the trim is at
   mid-code (10000), and transfers fire from two clocks after BIASOK.
2. The rail rises from zero. Two consecutive "above" decisions set READY,
   which releases the logic's reset.
3. The logic raises CAL, which ties the preamplifier's inputs to VREF, and
   searches from the MSB. Each bit takes three decisions and keeps the
   majority. No transfer fires while CALV is high, nor on the first decision
   after it falls.
4. The logic drops CAL, discards two decisions and turns on a 200 uA bleed on
   VOUT. The first "below" decision, at either clock edge, turns the bleed off
   and asserts PGOOD.
5. EN falling resets READY, the logic and PGOOD, turns every switch off and
   powers the bias down.

## Benches

| Bench | Deck | What it measures |
|---|---|---|
| converter | benches/converter.sp | Start-up from EN, calibration, PGOOD, released load, regulation over whole transfer cycles |
| lightload | benches/converter.sp | The same at 2 uA, where only the bleed pulls the rail down after calibration |
| reenable | benches/reenable.sp | EN low for 2 us after PGOOD, then a second start-up |
| cellramp | benches/cellramp.sp | Cell from 0 in 10 us with EN tied high |
| forced | benches/forced_start.sp | Power-up with READY, CALV and BIASOK starting high |
| calibration | benches/calibration.sp | Offset before and after the search, trim step and range, with EVAL and READY from the bench |
| noise | benches/noise.sp | Comparator input noise, an estimate from .noise |
| bias_start | benches/bias_start.sp | Bias start-up from EN and from a cell ramp |
| preamp_gain | benches/preamp_gain.sp | Gain and bandwidth of the drawn preamplifier (signoff/preamp.toml) |
| latch_decision | benches/latch_decision.sp | Decision time of the drawn latch at 1 mV (signoff/latch.toml) |
| residual | benches/converter.sp | The converter at 3.2 V with a +3 mV residual offset switched in after CAL_DONE |
| bondwire | benches/converter.sp | The converter at tt, 3.0 V with 1 nH on the VBAT bond wire |
| nodecap | benches/converter.sp | The converter at ss_cold, 2.6 V with no capacitor at the VBAT pin |
| blocks | benches/blocks.sp | Block currents, for make blocks only |
| model | model/bench.py | Block runs at the corner (model/packet.sp, model/trip.sp), the regulation model, and one transistor run of the converter beside it |
| model_record | model/records.py | Block runs at four cell voltages, for make model-records only |
| logic_sim | rtl/bafsc_cal_tb.sv | Self-checking bench of the calibration logic in Icarus |
| logic_reset | rtl/bafsc_cal_reset_tb.sv | Reset from every reachable state, counting unknown outputs |
| logic_flow | flow/run_flow.sh | The kit's OpenROAD flow on bafsc_cal, timed at the slow and fast Liberty corners |

In loaded runs the efficiency, mean rail error and ripple are taken over
whole transfer cycles, from the start of a series state to the start of the
first series state at least 5 us later, with the output capacitor's change of
energy added to the delivered energy. Every deck prints its own CPU time
(cpu_s). The converter-type and calibration decks cap the time step at
4 ns and hold it near 0.5 ns from 1 ns before each clock edge to 35 ns after
it, to 50 ns in a period that fires a transfer, and while the bias starts
(benches/step_limit.spice), and near 0.2 ns from 1 ns to 12 ns after each
edge, while the latch decides (the same file). The sign-off runs them
with reltol 3e-4 and a 0.3 fF shunt capacitance on every node, because larger
steps near an edge let a Newton iterate diverge in the PSP model
(doc/failures.rst).

The converter-type decks (converter, reenable, cellramp, forced, blocks and
the model's transistor run) share one fixture, benches/converter_fixture.spice:
the cell's EMF behind its internal resistance (60, 20 and 15 ohm at -20, 27
and 85 C), a 1 uF capacitor at the VBAT pin charged to the cell's voltage, a
0.1 ohm bond wire on each of VBAT, VSS and VOUT, and the clock's levels on the
cell's side. The input power is the VBAT pin's voltage times the current into
it, the ripple is taken on the output capacitor's side of the VOUT wire with
the die's side printed beside it, and every run prints the largest
gate-to-source, gate-to-drain and drain-to-source voltage of S1 to S4 over the
whole run.

## Open items

Every part of the specification is built. Four items stay on the pending
list (signoff/pending), and CI prints it:

- The clock generator takes 5.67 pJ a transfer against the design's 5 pJ
  budget (doc/design.rst, make blocks), with three attempts recorded. The
  third met the budget but left the parallel state short of its settling at ss_cold, 2.6 V, and
  was not adopted (doc/failures.rst).
- CI's simulations took 223.8 CPU minutes in the last CI run and 251.3 in
  the one before with the same decks, against CI's budget of 240 and the
  design's aim of 200, with the attempts listed (see CPU time above).
- The cell's internal resistance in the converter fixture (60, 20 and 15 ohm
  at -20, 27 and 85 C) is the design's own assumption: no coin-cell maker's
  datasheet could be read here to cite.
- No own script measures the kit's rule LU.b and the wide-metal spacing
  rules, because the sign-off's DRC runs the kit's deck on every drawn block,
  and that deck's rules LU.b, M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and
  TM2.bR are exactly those rules.

## Documents

- doc/design.rst: the design's own budgets for timing, the power stage, the
  currents from the cell and CI.
- doc/design_review.rst: the review findings and the test or run that covers
  each.
- doc/failures.rst: each design failure met while building, with its cause
  and fix.
- doc/datasheet.rst: the user guide, with the electrical characteristics by
  corner and the curves, generated in part by doc/datasheet.py from the
  sign-off's values.
- doc/model.rst: the regulation model's equations and where each parameter
  comes from.
- doc/block_currents.rst, doc/crossings.rst and doc/model_records.rst: the
  records above.
