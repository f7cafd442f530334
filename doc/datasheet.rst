bafsc datasheet
===============

bafsc is a 2:1 switched-capacitor step-down converter macro on IHP SG13G2. It
makes a 1.1 V always-on rail from a coin cell of 2.6 to 3.2 V and delivers up
to 200 uA from -20 to 85 C. A 92 pF flying capacitor is charged in series with
the rail and then discharged in parallel with it. Left alone, this would take
the rail to half the cell voltage, so the macro regulates by pulse frequency:
at each edge of the 4 MHz clock a StrongARM latch behind a preamplifier
compares the rail with VREF, and the switch cell fires a transfer only when
the rail is below it. At every enable the macro calibrates the comparator's
offset with a 5-bit trim DAC and then asserts PGOOD, which releases your load.

Every analog block is built in transistors from the kit's sg13_hv devices,
resistors and capacitors. The preamplifier with its trim DAC and the latch are
drawn in Magic. The calibration logic is synthesisable SystemVerilog.

Blocks
------

::

    cell domain, VBAT 2.6 to 3.2 V (sg13_hv)                      rail domain, VOUT
    EN ──► bias ──── VBP, BIASOK ─────────────────┐
    VREF, VOUT ──► preamp + trim DAC ── OUTP/OUTN ──► latch ── DEC ──┐
                     ▲ CALV, TRIM[4:0]       EVAL ▲                   │
    CLK ──► clkgen: edge detector, fire flop, ────┘ ◄─────────────────┤
            READY, non-overlap, drivers ── G1..G4 ──► sc_switch (S1..S4, Cfly) ──► VOUT
                     ▲ CALV                                           │
            lvlshift ◄── CAL_R, TRIM_R[4:0], BLEED_R ── bafsc_cal ────┘──► PGOOD
                     ──► CLK_R, DEC_R, RSTN_R ──────►  (SystemVerilog)

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Contents
   * - sc_switch
     - S1 to S4 and the 92 pF flying capacitor (cap_cmim), in series to
       charge and in parallel to discharge into VOUT
   * - clkgen
     - Edge detector that makes EVAL after each CLK edge, CALV resampling,
       phase flop, READY flag, non-overlap and switch drivers
   * - preamp
     - PMOS input pair, NMOS loads, input switches for calibration, 5-bit
       steering trim DAC and a half-step unit that is active only during the
       search (drawn)
   * - latch
     - PMOS-input StrongARM latch and SR latch (drawn)
   * - bias
     - Beta multiplier on a poly resistor, with start-up, power-down and
       BIASOK
   * - lvlshift
     - Up-shifters for CAL and TRIM, held at mid-code until release,
       down-shifters for CLK, DEC and reset, and the 200 uA bleed on VOUT
   * - bafsc_cal
     - Successive-approximation search with a majority of three decisions a
       bit, the bleed after calibration, and PGOOD

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 62

   * - Port
     - Direction
     - Level
     - Function
   * - VBAT
     - supply
     - 2.6 to 3.2 V
     - Cell
   * - VSS
     - supply
     - 0
     - Ground
   * - VOUT
     - inout
     - 1.1 V
     - Rail output and the comparator's sense input
   * - VREF
     - input
     - 1.1 V
     - Reference, high impedance
   * - CLK
     - input
     - 0 / VBAT
     - 4 MHz clock from the always-on oscillator
   * - EN
     - input
     - 0 / VBAT
     - Enable, active high, taken as a level. Each rise starts a start-up
       and a calibration.
   * - PGOOD
     - output
     - 0 / VOUT
     - Asserted once calibration is done and the rail has been bled to its
       threshold. It releases the load.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Quantity
     - Range
   * - Cell voltage (VBAT)
     - 2.6 to 3.2 V
   * - Temperature
     - -20 to 85 C
   * - Load on VOUT, connected only while PGOOD is high
     - 0 to 200 uA
   * - Reference (VREF), settled before EN rises
     - 1.1 V
   * - Clock (CLK), settled before EN rises
     - 4 MHz
   * - Capacitor on VOUT, with which every figure below was simulated
     - 4.7 nF with 0.1 ohm ESR
   * - Capacitor from VBAT to VSS at the pins, required
     - 1 uF, ceramic
   * - Cell's internal resistance, with which every figure below was simulated
     - 60 ohm at -20 C, 20 ohm at 27 C, 15 ohm at 85 C

Every converter figure below was simulated from the cell's EMF through its
internal resistance at the run's temperature (linear between the three values
above), the 1 uF capacitor at the VBAT pin, and a bond wire of 0.1 ohm on each
of VBAT, VSS and VOUT, with the clock's levels taken from the cell's side of
that path. The resistance values are the design's own assumption for a fresh
lithium coin cell, not a maker's figure (signoff/pending). The input power is
the VBAT pin's voltage times the current into it, so the cell's own loss is
not charged to the macro.

The sign-off holds the macro at three corners. Rows that name a cell voltage
of their own run at that voltage at every corner. Seeded rows draw device
mismatch with fixed seeds, 1 to 4 for the converter rows, which share their
runs, and 1 to 10 for the calibration bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Temperature
     - Cell
     - Resistors, capacitors and HBT
   * - tt
     - typical
     - 27 C
     - 3.0 V
     - typical
   * - ss_cold
     - slow
     - -20 C
     - 2.6 V
     - wcs
   * - ff_hot
     - fast
     - 85 C
     - 3.2 V
     - bcs
   * - sf_cold (drawn blocks only)
     - slow nmos, fast pmos
     - -20 C
     - 3.2 V
     - wcs
   * - fs_hot (drawn blocks only)
     - fast nmos, slow pmos
     - 85 C
     - 2.6 V
     - bcs

The drawn preamplifier and latch are also held alone at the two skewed
corners, where a ratioed circuit can fail. The macro's converter runs at the
skewed corners and at ss, 85 C, 2.6 V are recorded by ``make crossings``
(doc/crossings.rst), outside the sign-off.

Using the macro
---------------

Power-up and enable
~~~~~~~~~~~~~~~~~~~

Apply the cell, VREF and CLK before you raise EN. EN is taken as a level, and
each rise starts a start-up and a calibration, so EN must rise only once VREF
and CLK have settled. The macro cannot tell a reference that is still rising
from a valid one, and its logic leaves reset on two "above" decisions against
it. The macro has no undervoltage lock-out. With EN high the bias starts,
BIASOK rises and transfers fire well below 2.6 V. If you tie EN to the cell,
VREF and CLK must therefore settle before the cell is applied.

A start-up runs as follows:

1. EN rises. The bias starts and BIASOK follows. Until READY the trim is held
   at mid-code (10000), and transfers fire from two clocks after BIASOK.
2. The rail rises from zero. Two consecutive "above" decisions set READY,
   which releases the logic's reset.
3. The logic raises CAL, which ties the preamplifier's inputs to VREF, and
   searches from the MSB. Each bit takes three decisions and keeps the
   majority. No transfer fires while CALV is high, nor on the first decision
   after it falls.
4. The logic drops CAL, discards two decisions and turns on a 200 uA bleed on
   VOUT. The first "below" decision, at either clock edge, turns the bleed off
   and asserts PGOOD.

The time from EN to PGOOD with the rail in its band is the row ``startup``
below. A cell ramp with EN tied high and a power-up in a wrong state are held
by the rows ``cellramp_pgood`` and ``forced_start_pgood``.

Pull EN low to stop the macro. This resets READY, the logic and PGOOD, turns
every switch off and powers the bias down. The next rise of EN calibrates the
comparator again (row ``reenable_pgood``).

Cell and decoupling
~~~~~~~~~~~~~~~~~~~

Place 1 uF from VBAT to VSS at the pins. Each transfer draws a pulse of some
milliamperes from VBAT for a few tens of nanoseconds, and the comparator and
bias share VBAT and VSS with the switches, so the capacitor, not the cell,
must supply it. The macro carries 46 pF of its own decoupling from VBAT to
VSS behind 4.7 ohm (the decap block), which damps the bond wire's inductance
to a quality factor near 1 with 1 nH. The row ``rail_error_bond_wire`` runs
the typical corner with 1 nH on the VBAT wire.

When the cell is inserted, the capacitor charges through the cell's resistance
with a time constant of 20 us at 27 C and 60 us at -20 C. Hold EN low until
the VBAT pin is within its 2.6 to 3.2 V range (0.3 ms at -20 C brings it
within 1 % of the cell). With EN tied to a cell inserted behind the 1 uF, a
-20 C insertion raised PGOOD before the pin reached 2.6 V, and the rail then
fell out of its 2 % band under the released load (a run outside CI at ss with
the preamplifier and latch extracted, which no row repeats). The row
``cellramp_pgood`` ramps the pin itself in 10 us.

Without the capacitor the macro still starts and regulates from a fresh cell,
with the VBAT pin dipping under each transfer's current. At ss, -20 C, from a
2.6 V cell of 60 ohm, the rows ``no_decoupling_pin_min``,
``no_decoupling_biasok``, ``no_decoupling_startup`` and ``no_decoupling_rail``
hold the pin's lowest voltage over the run to at least 2.2 V, BIASOK high
after start-up, the start-up within 25 us and the rail within 20 mV. Their
figures are in the table below. A cell whose resistance has grown with age or
cold beyond these values dips further, and without the capacitor nothing
guards the bias against it, so the capacitor is required.

Reference
~~~~~~~~~

VREF sets the rail. The preamplifier compares it with VOUT, and during the
search both of its inputs are tied to VREF, so the trim cancels the offset
at the reference itself. VREF is a high-impedance input. The benches drive it
through 2 kohm.

Clock
~~~~~

CLK comes from your always-on oscillator at 4 MHz, with levels of 0 and VBAT.
The comparator decides after both edges, 125 ns apart, and a decision of
"below" fires one transfer. The benches drive CLK through 50 ohm.

PGOOD and the load
~~~~~~~~~~~~~~~~~~

PGOOD rises once calibration is done and the bleed has brought the rail down
to VREF. Its high level is VOUT. Keep your load off VOUT until PGOOD rises,
and draw at most 200 uA after that. The benches connect their load only while
PGOOD is high, and they count the calibration logic's own current from the
rail as about 3 uA (a 367 kohm resistor on VOUT).

Place a 4.7 nF capacitor on VOUT. Every figure below was simulated with that
capacitor and an ESR of 0.1 ohm. The ripple is the step of one transfer, one
decision window of droop and the ESR spike.

At light load only the bleed pulls the rail down after calibration. The rows
``startup_light_load`` and ``pgood_rail_light_load`` hold the start-up at
2 uA, and the rows ending in ``_offset`` hold it with a bench offset of 9 trim
steps before calibration.

Electrical characteristics
--------------------------

The table lists every row of the sign-off, with the source of its figure:

- transistors, extracted core: the whole macro, with the bias, clock
  generator, switch cell and level shifters simulated from their schematics
  and the preamplifier and latch from their extracted layouts (capacitance
  only). The calibration logic runs in Icarus through ngspice's d_cosim.
- extracted block: the drawn preamplifier or latch alone, extracted.
- model: the Python model of rail error and ripple.
- RTL in Icarus, and routed logic: the calibration logic on its own.

Loaded figures (efficiency, mean rail error and ripple) are taken over whole
transfer cycles, from the start of a series state to the start of the first
series state at least 5 us later, with the output capacitor's change of
energy added to the delivered energy. Stretch rows are printed and gate
nothing. A corner at which a row does not run reads "not run", and the
reasons follow the table.

.. datasheet-table-start

This table is generated by doc/datasheet.py from the sign-off's values of the CI
run of commit c43548b (sign-off verdicts: bafsc PASS, preamp PASS, latch PASS).
The limit and unit of each row come from the sign-off configuration
(signoff/bafsc.toml, signoff/preamp.toml and signoff/latch.toml). Each corner
gives the worst value, with its cell voltage, load or seed where the corner
holds several. Rows with seeds also give the median (typ.) and the best value of
the corner. A row with no limit counts the value farthest from zero as its
worst.

.. list-table::
   :header-rows: 1
   :widths: 30 10 5 13 13 13 13 13 10 10

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Source
     - Status
   * - ``function_typical``

       Rail held within 2 % at 200 uA after start-up, typical corner
     - at most 22
     - mV
     - 0.7575
     - not run
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``function_corners``

       Rail held within 2 % at 200 uA after start-up, every corner, cell 2.6 and 3.2 V, every seed
     - at most 22
     - mV
     - | 4.481 (vdd=3.2, sample 4)
       | typ. 2.266
       | best 0.7228
     - | 5.547 (vdd=3.2, sample 1)
       | typ. 3.433
       | best 0.2202
     - | 3.338 (vdd=3.2, sample 2)
       | typ. 2.653
       | best 2.062
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``rail_error``

       Mean rail error after calibration, 200 uA, cell 2.6 and 3.2 V, worst of the seeds
     - at most 20
     - mV
     - | 4.481 (vdd=3.2, sample 4)
       | typ. 2.266
       | best 0.7228
     - | 5.547 (vdd=3.2, sample 1)
       | typ. 3.433
       | best 0.2202
     - | 3.338 (vdd=3.2, sample 2)
       | typ. 2.653
       | best 2.062
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``offset_after``

       Comparator offset after calibration, each seed
     - at most 3
     - mV
     - | 0.7875 (sample 2)
       | typ. 0.1625
       | best 0.1495
     - | 0.477 (sample 7)
       | typ. 0.4685
       | best 0.148
     - | 0.787 (sample 10)
       | typ. 0.474
       | best 0.15
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``efficiency``

       Efficiency at 200 uA, cell 3.0 V
     - at least 55
     - %
     - 61.91
     - 63.26
     - 60.5
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``ripple``

       Rail ripple at 200 uA, cell 3.2 V, peak to peak, every seed
     - at most 30
     - mV
     - | 21.03 (vdd=3.2, sample 3)
       | typ. 20.92
       | best 20.84
     - | 20.41 (vdd=3.2, sample 2)
       | typ. 20.21
       | best 19.98
     - | 20.39 (vdd=3.2, sample 1)
       | typ. 20.08
       | best 20.02
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``startup``

       Enable to calibration done and rail within 2 %, cell 2.6 and 3.2 V, every seed
     - at most 25
     - us
     - | 13.15 (vdd=2.6, sample 1)
       | typ. 12.15
       | best 10.9
     - | 12.4 (vdd=2.6, sample 1)
       | typ. 11.53
       | best 10.65
     - | 13.9 (vdd=2.6, sample 1)
       | typ. 12.53
       | best 11.15
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``controller_current``

       Controller current from the cell at 3.0 V, no load (mean over a window with no transfer)
     - at most 30
     - uA
     - 9.912
     - not run
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``offset_before``

       Comparator offset before calibration (trim at mid-code), each seed; printed only
     - no limit
     - mV
     - | -6.383 (sample 8)
       | typ. -0.1227
       | best 1.137
     - | -6.604 (sample 8)
       | typ. -0.3435
       | best 0.9205
     - | -6.412 (sample 8)
       | typ. -0.1505
       | best 1.105
     - not run
     - not run
     - transistors, extracted core
     - printed (stretch)
   * - ``efficiency_low_cell``

       Efficiency at 200 uA, cell 2.6 V, typical
     - at least 65
     - %
     - 69.9
     - not run
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met (stretch)
   * - ``noise``

       Comparator input-referred noise, an estimate from .noise
     - at most 0.5
     - mV
     - 0.1325
     - 0.1273
     - 0.1407
     - not run
     - not run
     - transistors, extracted core
     - met (stretch)
   * - ``bias_startup``

       Bias within 5 % of its final current after enable or a cell ramp
     - at most 3
     - us
     - 0.5904
     - 0.6351
     - 0.5619
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``model_agreement``

       Model against transistors: mean rail error at 200 uA, same corner
     - at most 5
     - mV
     - 1.754
     - 0.06521
     - 0.2872
     - not run
     - not run
     - model
     - met
   * - ``logic_bench``

       Self-checking bench around the model of the calibration logic: failures
     - at most 0
     - -
     - 0
     - not run
     - not run
     - not run
     - not run
     - RTL in Icarus
     - met
   * - ``logic_reset``

       Reset test in Icarus: outputs unknown after reset
     - at most 0
     - -
     - 0
     - not run
     - not run
     - not run
     - not run
     - RTL in Icarus
     - met
   * - ``logic_setup_slack``

       Routed logic, worst setup slack at the slow and fast Liberty corners, 5 % derate
     - at least 0
     - ns
     - 84.04
     - not run
     - not run
     - not run
     - not run
     - routed logic, OpenROAD
     - met
   * - ``logic_hold_slack``

       Routed logic, worst hold slack at the slow and fast Liberty corners, 5 % derate
     - at least 0
     - ns
     - 0.1802
     - not run
     - not run
     - not run
     - not run
     - routed logic, OpenROAD
     - met
   * - ``logic_route``

       Routed logic: routing and design-rule violations
     - at most 0
     - -
     - 0
     - not run
     - not run
     - not run
     - not run
     - routed logic, OpenROAD
     - met
   * - ``efficiency_margin``

       Efficiency at 200 uA, cell 3.0 V, with the margin the block budgets give
     - at least 58
     - %
     - 61.91
     - 63.26
     - 60.5
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``cb_min_cycles``

       Lowest voltage on CB over the run, start-up included, cell 2.6 and 3.2 V, every seed
     - at least -0.3
     - V
     - | -0.1951 (vdd=3.2, sample 2)
       | typ. -0.1766
       | best -0.1583
     - | -0.1758 (vdd=3.2, sample 2)
       | typ. -0.1602
       | best -0.1444
     - | -0.2138 (vdd=3.2, sample 1)
       | typ. -0.1912
       | best -0.1692
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``cb_min_mid_cell``

       Lowest voltage on CB over the run, start-up included, cell 3.0 V
     - at least -0.3
     - V
     - -0.1832
     - -0.1653
     - -0.1995
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``cb_min_light_load``

       Lowest voltage on CB over the run, 2 uA load, cell 3.2 V
     - at least -0.3
     - V
     - not run
     - -0.1757
     - -0.2134
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``cb_min_mode_change``

       Lowest voltage on CB through a re-enable
     - at least -0.3
     - V
     - not run
     - -0.1452
     - -0.2134
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``cb_min_cell_ramp``

       Lowest voltage on CB through a cell ramp
     - at least -0.3
     - V
     - not run
     - -0.07277
     - -0.07825
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``reenable_rail_max``

       Highest rail from EN falling after PGOOD until 1 us after PGOOD returns
     - at most 1.15
     - V
     - not run
     - 1.107
     - 1.128
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``reenable_pgood``

       PGOOD back after EN returns high, from EN rising
     - at most 25
     - us
     - not run
     - 7.547
     - 7.796
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``cellramp_pgood``

       PGOOD after a cell ramp from 0 in 10 us with EN tied high, from the cell reaching its final voltage
     - at most 25
     - us
     - not run
     - 8.914
     - 7.163
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``forced_start_pgood``

       PGOOD from power-up with READY, CALV and BIASOK starting high, cell up and EN tied high
     - at most 25
     - us
     - not run
     - 12.35
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``cb_min_forced_start``

       Lowest voltage on CB through the forced start
     - at least -0.3
     - V
     - not run
     - -0.1451
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``startup_light_load``

       Enable to calibration done and rail within 2 %, cell 3.2 V, 2 uA load
     - at most 25
     - us
     - not run
     - 10.65
     - 11.4
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``pgood_rail_light_load``

       Rail error when PGOOD rises, cell 3.2 V, 2 uA load
     - at most 22
     - mV
     - not run
     - 1.139
     - 4.432
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``startup_light_load_offset``

       Enable to calibration done and rail within 2 %, cell 3.2 V, 2 uA load, bench offset of 9 trim steps
     - at most 25
     - us
     - not run
     - 11.15
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``pgood_rail_light_load_offset``

       Rail error when PGOOD rises, cell 3.2 V, 2 uA load, bench offset of 9 trim steps
     - at most 22
     - mV
     - not run
     - 3.035
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``offset_after_boundary``

       Comparator offset after calibration with a total offset 0.05 step either side of a rounding boundary, no mismatch
     - at most 3
     - mV
     - not run
     - not run
     - 1.087 (offset_steps=1.45)
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``model_ripple``

       Model: rail ripple at 200 uA, typical corner, cell 3.0 V, peak to peak
     - at most 30
     - mV
     - 18.82
     - not run
     - not run
     - not run
     - not run
     - model
     - met
   * - ``stress_cycles``

       Largest switch voltage of S1 to S4 over the run, start-up included, cell 2.6 and 3.2 V, every seed
     - at most 3.3
     - V
     - | 3.206 (vdd=3.2, sample 2)
       | typ. 2.906
       | best 2.605
     - | 3.207 (vdd=3.2, sample 2)
       | typ. 2.913
       | best 2.617
     - | 3.206 (vdd=3.2, sample 2)
       | typ. 2.905
       | best 2.605
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_mid_cell``

       Largest switch voltage of S1 to S4 over the run, start-up included, cell 3.0 V
     - at most 3.3
     - V
     - 3.005
     - 3.01
     - 3.005
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_low_cell``

       Largest switch voltage of S1 to S4 over the run, start-up included, cell 2.6 V, no mismatch
     - at most 3.3
     - V
     - 2.605
     - not run
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_no_load``

       Largest switch voltage of S1 to S4 over the run, start-up included, cell 3.0 V, no load
     - at most 3.3
     - V
     - 3.005
     - not run
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_light_load``

       Largest switch voltage of S1 to S4 over the run, 2 uA load, cell 3.2 V
     - at most 3.3
     - V
     - not run
     - 3.206
     - 3.206
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_light_load_offset``

       Largest switch voltage of S1 to S4 over the run, 2 uA load, cell 3.2 V, bench offset of 9 trim steps
     - at most 3.3
     - V
     - not run
     - 3.206
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_mode_change``

       Largest switch voltage of S1 to S4 through a re-enable
     - at most 3.3
     - V
     - not run
     - 2.619
     - 3.206
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_cell_ramp``

       Largest switch voltage of S1 to S4 through a cell ramp
     - at most 3.3
     - V
     - not run
     - 2.612
     - 3.207
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_forced_start``

       Largest switch voltage of S1 to S4 through the forced start
     - at most 3.3
     - V
     - not run
     - 2.618
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_model_run``

       Largest switch voltage of S1 to S4 over the model bench's converter run
     - at most 3.3
     - V
     - 3.005
     - 2.619
     - 3.206
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``rail_error_worst_residual``

       Mean rail error at 200 uA, cell 3.2 V, with a +3 mV residual offset switched in after CAL_DONE
     - at most 20
     - mV
     - 6.238
     - 8.897
     - 5.167
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_residual``

       Largest switch voltage of S1 to S4 over the worst-residual run
     - at most 3.3
     - V
     - 3.206
     - 3.206
     - 3.206
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``rail_error_bond_wire``

       Mean rail error at 200 uA, cell 3.0 V, with 1 nH of VBAT bond wire
     - at most 20
     - mV
     - 0.7506
     - not run
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_bond_wire``

       Largest switch voltage of S1 to S4 with 1 nH of VBAT bond wire, cell 3.0 V
     - at most 3.3
     - V
     - 3.005
     - not run
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``no_decoupling_pin_min``

       Lowest voltage at the VBAT pin over the run with no decoupling capacitor, cell 2.6 V at -20 C
     - at least 2.2
     - V
     - not run
     - 2.28
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``no_decoupling_biasok``

       Falls of BIASOK after it first rises, with no decoupling capacitor, cell 2.6 V at -20 C
     - at most 0
     - -
     - not run
     - 0
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``no_decoupling_startup``

       Enable to calibration done and rail within 2 % with no decoupling capacitor, cell 2.6 V at -20 C
     - at most 25
     - us
     - not run
     - 12.65
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``no_decoupling_rail``

       Mean rail error at 200 uA with no decoupling capacitor, cell 2.6 V at -20 C
     - at most 20
     - mV
     - not run
     - 1.568
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``stress_no_decoupling``

       Largest switch voltage of S1 to S4 with no decoupling capacitor, cell 2.6 V at -20 C
     - at most 3.3
     - V
     - not run
     - 2.609
     - not run
     - not run
     - not run
     - transistors, extracted core
     - met
   * - ``preamp_gain``

       Preamplifier differential gain at its balance point, trim at mid-code, latch in reset as the load
     - at least 10
     - -
     - 13.06
     - 12.36
     - 13.72
     - 12.66
     - 13.48
     - extracted block
     - met
   * - ``preamp_bandwidth``

       Preamplifier -3 dB bandwidth at its balance point with the latch as the load, so that it settles well within the 125 ns between decisions
     - at least 5
     - MHz
     - 7.995
     - 7.66
     - 8.309
     - 8.076
     - 7.96
     - extracted block
     - met
   * - ``latch_decision``

       Latch decision time at 1 mV on its inputs, from EVAL rising to DEC, the slower of the two signs
     - at most 10
     - ns
     - 3.675
     - 4.668
     - 3.529
     - 2.943
     - 5.245
     - extracted block
     - met

Rows run at fewer corners:

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Row
     - Corners
     - Reason
   * - ``function_typical``
     - tt
     - the main function alone at the typical corner; the row function_corners holds it at every corner
   * - ``function_corners``
     - tt, ss_cold, ff_hot
     - -
   * - ``rail_error``
     - tt, ss_cold, ff_hot
     - -
   * - ``offset_after``
     - tt, ss_cold, ff_hot
     - -
   * - ``efficiency``
     - tt, ss_cold, ff_hot
     - -
   * - ``ripple``
     - tt, ss_cold, ff_hot
     - -
   * - ``startup``
     - tt, ss_cold, ff_hot
     - -
   * - ``controller_current``
     - tt
     - the specification states the controller current at the typical corner only
   * - ``offset_before``
     - tt, ss_cold, ff_hot
     - -
   * - ``efficiency_low_cell``
     - tt
     - the specification states this stretch figure at the typical corner only
   * - ``noise``
     - tt, ss_cold, ff_hot
     - -
   * - ``bias_startup``
     - tt, ss_cold, ff_hot
     - -
   * - ``model_agreement``
     - tt, ss_cold, ff_hot
     - -
   * - ``logic_bench``
     - tt
     - the logic bench runs in Icarus, where no ngspice corner bears on it
   * - ``logic_reset``
     - tt
     - the reset test runs in Icarus, where no ngspice corner bears on it
   * - ``logic_setup_slack``
     - tt
     - the flow times its own slow and fast Liberty corners; no ngspice corner bears on it
   * - ``logic_hold_slack``
     - tt
     - the flow times its own slow and fast Liberty corners; no ngspice corner bears on it
   * - ``logic_route``
     - tt
     - the flow's router and its checks; no ngspice corner bears on them
   * - ``efficiency_margin``
     - tt, ss_cold, ff_hot
     - -
   * - ``cb_min_cycles``
     - tt, ss_cold, ff_hot
     - -
   * - ``cb_min_mid_cell``
     - tt, ss_cold, ff_hot
     - -
   * - ``cb_min_light_load``
     - ss_cold, ff_hot
     - the light-load start-up runs at these two corners
   * - ``cb_min_mode_change``
     - ss_cold, ff_hot
     - the re-enable runs at these two corners
   * - ``cb_min_cell_ramp``
     - ss_cold, ff_hot
     - the cell ramp runs at these two corners
   * - ``reenable_rail_max``
     - ss_cold, ff_hot
     - the slow corner at 2.6 V and the fast corner at 3.2 V bound the re-enable
   * - ``reenable_pgood``
     - ss_cold, ff_hot
     - the slow corner at 2.6 V and the fast corner at 3.2 V bound the re-enable
   * - ``cellramp_pgood``
     - ss_cold, ff_hot
     - the slow corner at 2.6 V and the fast corner at 3.2 V bound the cell ramp
   * - ``forced_start_pgood``
     - ss_cold
     - the slowest start; one run shows the reset clears a wrong power-up state
   * - ``cb_min_forced_start``
     - ss_cold
     - the forced start runs at this corner only
   * - ``startup_light_load``
     - ss_cold, ff_hot
     - cap wcs at ss_cold gives the largest last step and the weakest bleed; ff_hot is the other extreme
   * - ``pgood_rail_light_load``
     - ss_cold, ff_hot
     - cap wcs at ss_cold gives the largest last step and the weakest bleed; ff_hot is the other extreme
   * - ``startup_light_load_offset``
     - ss_cold
     - cap wcs at ss_cold gives the largest last step before calibration and the weakest bleed
   * - ``pgood_rail_light_load_offset``
     - ss_cold
     - cap wcs at ss_cold gives the largest last step before calibration and the weakest bleed
   * - ``offset_after_boundary``
     - ff_hot
     - ff_hot has the widest trim step, where a search that rounds down leaves up to 1.5 steps
   * - ``model_ripple``
     - tt
     - one corner is enough to show the model moving with its block runs, and a fault reruns only this run
   * - ``stress_cycles``
     - tt, ss_cold, ff_hot
     - -
   * - ``stress_mid_cell``
     - tt, ss_cold, ff_hot
     - -
   * - ``stress_low_cell``
     - tt
     - the run of efficiency_low_cell, which exists at the typical corner only
   * - ``stress_no_load``
     - tt
     - the run of controller_current, which exists at the typical corner only
   * - ``stress_light_load``
     - ss_cold, ff_hot
     - the light-load start-up runs at these two corners
   * - ``stress_light_load_offset``
     - ss_cold
     - the light-load start-up with a bench offset runs at this corner only
   * - ``stress_mode_change``
     - ss_cold, ff_hot
     - the re-enable runs at these two corners
   * - ``stress_cell_ramp``
     - ss_cold, ff_hot
     - the cell ramp runs at these two corners
   * - ``stress_forced_start``
     - ss_cold
     - the forced start runs at this corner only
   * - ``stress_model_run``
     - tt, ss_cold, ff_hot
     - -
   * - ``rail_error_worst_residual``
     - tt, ss_cold, ff_hot
     - -
   * - ``stress_residual``
     - tt, ss_cold, ff_hot
     - -
   * - ``rail_error_bond_wire``
     - tt
     - the inductance costs CPU in every time step, so one typical run shows that the damped decoupling holds
   * - ``stress_bond_wire``
     - tt
     - the bond-wire run exists at the typical corner only
   * - ``no_decoupling_pin_min``
     - ss_cold
     - the cold corner has the cell's largest resistance and the weakest switches
   * - ``no_decoupling_biasok``
     - ss_cold
     - the cold corner has the cell's largest resistance and the weakest switches
   * - ``no_decoupling_startup``
     - ss_cold
     - the cold corner has the cell's largest resistance and the weakest switches
   * - ``no_decoupling_rail``
     - ss_cold
     - the cold corner has the cell's largest resistance and the weakest switches
   * - ``stress_no_decoupling``
     - ss_cold
     - the no-decoupling run exists at this corner only

.. datasheet-table-end

Curves
------

.. datasheet-curves-start

The curves are drawn by doc/datasheet.py from the converter and calibration runs
of the CI run of commit c43548b, which simulate the macro in transistors with
the preamplifier and latch extracted.

.. figure:: efficiency.png
   :alt: Efficiency against cell voltage at each corner

   Efficiency at 200 uA against cell voltage (transistors, extracted core, CI
   run of commit c43548b). Dots are seeds, open diamonds are runs without
   mismatch, and the lines join the medians.

.. figure:: offset.png
   :alt: Comparator offset before and after calibration for each seed

   Comparator offset before calibration (trim at mid-code) and after it, for
   each seed of the calibration bench (transistors, extracted core, CI run of
   commit c43548b).

.. figure:: model_cell.png
   :alt: Model rail error and ripple against cell voltage

   Rail error and ripple of the model against cell voltage, with the transistor
   runs at 200 uA beside them as crosses (model from the model sweep
   model_sweep.csv of make model-records at commit 6549d85, transistors from the
   CI run of commit c43548b).

.. figure:: model_load.png
   :alt: Model rail error and ripple against load

   Rail error and ripple of the model against load, with the transistor runs at
   200 uA beside them as crosses (model from the model sweep model_sweep.csv of
   make model-records at commit 6549d85, transistors from the CI run of commit
   c43548b).

.. datasheet-curves-end

.. figure:: startup.png
   :alt: Rail, EN, CALV and PGOOD from enable to regulation

   Start-up at tt, 3.0 V and 200 uA, from the run of ``make converter`` at
   commit 965e372 (transistors, extracted core), drawn by
   benches/plot_startup.py. The title names the run folder.

.. figure:: layout.png
   :alt: Layouts of the preamplifier and the latch

   The preamplifier with its trim DAC (left) and the latch (right), drawn by
   layout/preamp.tcl and layout/latch.tcl and plotted by ``make layout-plot``.

Block currents
--------------

Each block's current from the cell at tt and 3.0 V, from two runs of ``make
blocks`` at commit 5061e5b (benches/blocks.sp, on the cell fixture, the
macro wired block by block with an ammeter in each block's VBAT, the
preamplifier and latch extracted, the other blocks from their schematics). The no-load column is a window of whole clock cycles
with no transfer, and the 200 uA column a window of whole transfer cycles.
The budgets are 10 uA for the cell in all at no load, and 5 pJ a transfer for
the clock generator with the switch gates.

.. include:: block_currents.rst

CPU time
--------

Every deck prints its own CPU time as cpu_s, which is ngspice's analysis time
of the run. It leaves out the post scripts, the netlisting and the runs of
the planted faults. The converter-type and calibration decks cap the time
step at 4 ns and hold it near 0.5 ns from 1 ns before each clock edge to 35 ns
after it, to 50 ns in a period that fires a transfer, and while the bias
starts (benches/step_limit.spice), and near 0.2 ns from 1 ns to 12 ns after
each edge, while the latch decides (the same file). All run with
reltol 3e-4 and a 0.3 fF shunt capacitance on every node, because larger
steps near an edge let a Newton iterate diverge in the PSP model (Design
failures, sections "Converter stops at the end of EVAL" and "Converter runs at
a 4 ns step outside the clock windows"). A run costs about one evaluation of
each of the macro's PSP transistors at every Newton iteration.

.. datasheet-cpu-start

.. list-table::
   :header-rows: 1
   :widths: 22 10 22 22 18

   * - Bench
     - Runs
     - Least CPU of a run (s)
     - Greatest CPU of a run (s)
     - CPU in all (min)
   * - converter
     - 29
     - 180
     - 281
     - 118.7
   * - lightload
     - 3
     - 166
     - 240
     - 9.8
   * - residual
     - 3
     - 326
     - 344
     - 16.7
   * - bondwire
     - 1
     - 353
     - 353
     - 5.9
   * - nodecap
     - 1
     - 346
     - 346
     - 5.8
   * - reenable
     - 2
     - 321
     - 362
     - 11.4
   * - cellramp
     - 2
     - 285
     - 343
     - 10.5
   * - forced
     - 1
     - 226
     - 226
     - 3.8
   * - noise
     - 3
     - 0.0847
     - 0.11
     - under 0.1
   * - bias_start
     - 3
     - 0.712
     - 1.47
     - under 0.1
   * - calibration
     - 32
     - 40.6
     - 65.2
     - 24.4
   * - model
     - 3
     - 282
     - 314
     - 14.6
   * - logic_sim
     - 1
     - 3.28
     - 3.28
     - under 0.1
   * - logic_reset
     - 1
     - 0.547
     - 0.547
     - under 0.1
   * - logic_flow
     - 1
     - 60.1
     - 60.1
     - 1.0
   * - preamp_gain
     - 5
     - 0.667
     - 1.28
     - under 0.1
   * - latch_decision
     - 5
     - 11.9
     - 14
     - 1.1
   * - In all
     - 96
     -
     -
     - 223.8

The configuration also holds ``blocks`` and ``model_record``, with no run in
this sign-off.

.. datasheet-cpu-end

Known limits
------------

Two limits of the design have no fix in this release.

A comparator stuck at "below" fires a transfer at every clock edge and pumps
the rail toward half the cell voltage, up to 1.6 V from a 3.2 V cell. The
macro has no over-voltage guard, so your load must either tolerate that or
protect itself.

PGOOD means that calibration is done. It does not watch the rail afterwards,
and it stays high whatever the rail does until EN falls. If your system needs
to know that the rail is in its band, it must watch VOUT itself.

One measured figure falls short of the design's budgets (doc/design.rst): the clock
generator's energy a transfer, 5.67 pJ against 5 pJ (see Block currents
above). The efficiency rows, which the budget serves, are met. The following
items are on the pending list (signoff/pending), each with its row and figure
where it has one.

.. datasheet-pending-start

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Item
     - Row figure
     - Reason
   * - ``own_rule_script``
     - -
     - no own script measures LU.b and the wide-metal spacing: the sign-off's DRC runs the kit's deck on every drawn block, and its main rules LU.b, M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR are exactly those two rules, and the project never re-implements a check that the sign-off makes
   * - ``gate_energy_budget``
     - -
     - 5.67 pJ a transfer at tt, 3.0 V, 200 uA against the 5 pJ budget (make blocks at commit 5061e5b, doc/block_currents.rst), 5.41 pJ before G2 was held until S1 is off and G4 topped up after the parallel state's current peak, which keep every switch within its 3.3 V rating; the efficiency rows are met (60.5 % at ff_hot, 3.0 V, CI run of 5061e5b). Attempts: S1 to S4 resized from 90, 120, 50 and 100 um to 75, 80, 35 and 150 um (about 10 pJ to 5.8 pJ); the switch drivers halved (5.42 pJ, 5.41 pJ with the redrawn latch); S3 and S4 narrowed to 25 and 100 um with a weak pull-up on G3 (4.75 pJ, CB -0.158 V and 56.98 % at ff_hot, 3.2 V, 60.62 % at ff_hot, 3.0 V, schematic runs of the blocks and converter benches outside CI), not adopted because the parallel state then moves only 90 % of its charge within 100 ns at ss_cold, 2.6 V (98.7 % with the present switches), against the design's 95 % within 65 ns of the switches turning on, which holds off back-to-back transfers at the slow corner
   * - ``ci_cpu_budget``
     - -
     - 223.8 CPU minutes of simulation in the CI run of c43548b (37 min 17 s on eight cores) and 251.3 in the CI run of 5061e5b with the same decks and figures (39 min 43 s), about 5 more with the planted faults' model run, against CI's budget of 240 and the design's aim of 200 (doc/design.rst): 112 to 126 minutes of simulation on a machine with two cores against CI's 120-minute limit, with about 12 % between one CI run and the next. In the run of c43548b the 40 converter-type runs that the CI run of 2ce028b had took 168.8 (182.3 there), the 5 new ones of the worst-residual, bond-wire and no-decoupling rows 28.4, calibration 24.4 (31.7). The final circuit costs more a time point: with the 0.5 ns limit a tt, 3.0 V run takes 300.5 s against 249 s for the circuit of 2ce028b (the cell fixture alone 6.2 % more). Attempts (doc/failures.rst): a 4 ns cap with 0.5 ns windows at each clock edge and while the bias starts, 21 % less CPU on 17 runs, but one model-bench run stopped in a latch decision; a 0.2 ns window through each decision, about 10 % back (255 against 300.5 s at tt, 3.0 V side by side, no stop in 45 CI runs and 15 crossings); the edge window cut from 50 to 35 ns in periods that fire no transfer, 4.6 % less; the calibration deck on the same control, 20 % less a run; a 0.25 ns decision window over 1 to 9 ns, no less CPU. Earlier: the clock generator and level shifters redrawn with 275 transistors instead of 409; the calibration bench run without the clock generator; the preamplifier's extracted fingers merged (123 transistors to 43); a plain 1 ns step limit, which stopped 7 of about 25 converter runs. The rows need all 29 converter, 3 model, 5 new converter-type and 32 calibration runs
   * - ``cell_resistance_source``
     - -
     - the converter fixture's cell resistance (20 ohm at 27 C, 60 ohm at -20 C, 15 ohm at 85 C, linear in between, benches/converter_fixture.spice) is the design's own assumption, not yet a coin-cell maker's figure: no maker's datasheet could be read on this machine to cite by title and section. The no-decoupling rows are held at the -20 C value

.. datasheet-pending-end
