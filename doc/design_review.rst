Design review
=============

The plan of bafsc was reviewed before any circuit existed, by reviewers who
had only the specification and the plan. They worked concrete cases through
it and reported the faults that they could show. A second review of the plan
and specification added three cases (SR1 to SR3). Each finding below held for
the plan, and the fix is in the design. The last column names the test or run
that covers it, and says where that test is not built yet. Such items are on
the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - At ff_hot the trim step grows to about 2.75 mV, and a plain search
       leaves up to a whole step, so the residual plus DNL passes 3 mV.
     - Five bits kept. A fixed half-step unit centres the residual (see SR2).
       Step 1.4, 1.7 and 2.0 mV at ss_cold, tt and ff_hot, range at least
       +/-22 mV at ss_cold.
     - Calibration bench, 10 seeds at every corner, printing the step, both
       range ends and the residual (row offset_after). Bench offsets of 0.55
       and 1.45 steps at ff_hot (row offset_after_boundary).
   * - DR2
     - serious
     - At tt, 3.0 V and no load a transfer comes every 35 us or more, so an
       8 us window holds no transfer or one.
     - The controller current is the mean cell current over whole clock
       cycles with no transfer. The measure fails unless the window holds no
       transfer, and the rail-side current is printed beside it.
     - Converter no-load run (row controller_current), and the unit tests of
       the measure on synthetic traces with no transfer and with two.
   * - DR3
     - serious
     - At ss_cold the rail domain is at 1.078 V. With VIN taken from the rail
       every decision is "below", READY never sets and no offset is measured.
     - VIN comes from its own source. A rising ramp measures the offset before
       calibration and sets READY, and a slow ramp after the search measures
       the residual.
     - Calibration bench at every corner and seed, printing the times of
       READY and CAL_DONE and failing without them.
   * - DR4
     - serious
     - At ff_hot, 3.2 V, EN low for 2 us after PGOOD and then high, an
       unbiased comparator fired at every edge and pumped the rail toward
       1.6 V.
     - No transfer until two clocks after BIASOK. READY needs two consecutive
       "above" decisions. PGOOD means calibration done, and the start-up
       figure measures the rail itself.
     - Converter re-enable deck at ss_cold 2.6 V and ff_hot 3.2 V (rows
       reenable_rail_max and reenable_pgood).
   * - DR5
     - serious
     - A cell ramp with EN tied high left READY, the phase flop and the
       up-shifters in random states, and with READY and CALV high nothing
       fired.
     - The VBAT-side control state is held reset while EN or BIASOK is low.
       BIASOK is low through every bias start, a cell ramp included.
     - Converter cell-ramp deck at ss_cold and ff_hot (row cellramp_pgood),
       and a run at ss_cold that starts with the cell up, EN tied high and
       READY, CALV and BIASOK high (benches/forced_start.sp, row
       forced_start_pgood).
   * - DR6
     - minor
     - At ss_cold, 3.2 V, cap wcs, the ripple budget left out one decision
       window of droop.
     - Ripple is the step, one window of droop and the ESR spike. Cfly is
       92 pF.
     - Ripple row at 3.2 V, every corner and seed. Every loaded converter
       run prints the spread of the rail's troughs (trough_spread_mv).
   * - DR7
     - minor
     - At ss_cold, 2.6 V, a 350 ohm switch path settled after the next edge,
       which fired again.
     - Switch path 150 ohm or less, timing counted from switch turn-on.
     - Every loaded converter run prints the largest delay from the firing
       edge to switch turn-on (turn_on_ns), the lowest rail at the next edge
       (rail_next_edge_mv) and the count of back-to-back fires.
   * - DR8
     - minor
     - CALV fell with no synchronisation into the fire path, so the decision
       taken on VREF could fire a spurious transfer.
     - clkgen resamples CALV at the clock edge and discards the first decision
       after CALV falls.
     - Converter runs at every corner print fires_cal_to_pgood, the transfers
       between the fall of CALV and PGOOD.
   * - DR9
     - minor
     - S3 on before S4 pushes CB about 0.8 V below ground.
     - S4 turns on before S3, and S3 is the weaker switch.
     - Converter runs print cb_min_v, the lowest CB voltage.
   * - DR10
     - minor
     - The plan's CI time did not count the no-load case, the drawn core or
       the faults.
     - Rows at one cell voltage share their seeded runs, and the calibration
       bench uses one rising ramp and one short ramp.
     - .ci/run prints its elapsed time and every deck prints its CPU time
       (cpu_s). The README gives the CPU time of each bench from the last CI
       run.
   * - DR11
     - minor
     - The rail error row runs 4 seeds and the calibration bench 10, so the
       worst residual may never reach the converter.
     - The converter's seeds are the calibration bench's first four. The model
       records the rail error with the worst residual of the 10 seeds.
     - make model-records (doc/model_records.rst), from the model.
   * - SR1
     - serious
     - At 3.2 V, cap wcs, +12 mV offset before calibration and almost no
       load, the last transfer before calibration leaves the rail about
       30 mV high, and only the logic's few microamps pull it down. PGOOD
       rises with the rail out of its band, and the rail enters the band
       after 25 us.
     - After CAL falls the logic turns on a bleed of about 200 uA on VOUT
       until the first valid "below" decision, then removes it and asserts
       PGOOD.
     - Converter start-up at 3.2 V with a 2 uA load at ss_cold and ff_hot
       (rows startup_light_load and pgood_rail_light_load), and at ss_cold
       with a bench offset of 9 trim steps, about +12 mV (rows
       startup_light_load_offset and pgood_rail_light_load_offset).
   * - SR2
     - serious
     - A search that keeps each bit whose trial has not passed the zero
       leaves 0 to 1 step of residual, of one sign. A half-step unit present
       in search and regulation alike only moves the codes.
     - The half-step unit is on OUTP only while CALV is high, which moves
       the search's trip point half a step toward "below", so the search
       rounds to the nearest code. With the DNL of 0.3 step at tt the
       residual is at most 0.8 step, 1.7 mV at ff_hot.
     - Row offset_after_boundary at ff_hot: total offsets of 0.55 and 1.45
       steps, counted from the trip point of code 10000 that the DC copy
       measures, 0.05 step past and short of the boundaries at 0.5 and 1.5
       steps.
   * - SR3
     - serious
     - With the cell ramping and EN high, a reference that is still at 0.2 V
       when BIASOK rises lets two "above" decisions set READY at a very low
       rail, and the logic leaves reset before it can work.
     - EN must stay low until VREF and CLK have settled, a cell ramp
       included (a rule of the macro's port table). READY is also held reset
       during the two-clock blanking after BIASOK.
     - Port table in the README. Converter cell-ramp deck for the blanking.

The review found these sound: the capacity of Cfly at 2.6 V, the step at
3.2 V, the efficiency ceilings, the start-up total at ss_cold, the sampling
order of DEC_R and CLK_R, the reset hold while the rail rises, the shifter
polarities and mid-code forcing, the common mode of the preamplifier and latch
at ss_cold, the tail headroom, the noise estimate and the MIM area.

Two limits are recorded with no fix in this release. A comparator stuck at
"below" pumps the rail toward VBAT / 2, and PGOOD does not watch the rail
after calibration.

Review of the first circuit
---------------------------

The first circuit was measured at every corner and its netlists and
waveforms were read. The findings and their fixes:

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RV1
     - serious
     - Efficiency, rail error and ripple were means over a fixed 6 us window
       that cut the transfer cycle anywhere. The efficiency row read 59.0 % at
       ss_cold, 3.0 V, where whole cycles give 55.4 %.
     - The loaded runs take these figures over whole transfer cycles, from
       the start of a series state to the start of one at least 5 us later,
       and add the output capacitor's change of energy to the delivered
       energy (doc/failures.rst).
     - Rows efficiency, rail_error, ripple. tests/test_cycles.py on a
       synthetic trace cut at six phases with end troughs 5 mV apart.
   * - RV2
     - serious
     - Efficiency over whole cycles 54.1 % at ff_hot, 3.0 V. The controller
       drew 20.4 uA at no load against 10 uA, and the switch gates took about
       10 pJ a transfer against 5 pJ.
     - Clock generator and level shifters redrawn at the shortest rated
       lengths, with shared clock phases and a small rppd delay, and the
       switches resized (doc/failures.rst).
     - Rows efficiency, efficiency_margin (58 %) and efficiency_low_cell, and
       controller_current. make blocks records each block's current and the
       gate energy a transfer (doc/block_currents.rst): 10.3 uA and 5.4 pJ at
       tt, 3.0 V, a little above the 10 uA and 5 pJ budgets, with the
       efficiency rows met.
   * - RV3
     - serious
     - A converter run cost 6.4 to 11.3 CPU minutes with a 0.5 ns step limit,
       and CI took 51.5 minutes on 8 cores.
     - The stops at larger steps come from Newton iterates that diverge and
       overflow the PSP model, after which ngspice retries from the diverged
       iterate (doc/failures.rst). The 0.5 ns limit stays, now with reltol
       3e-4 and a 0.3 fF shunt on every node so that no run stops. The clock
       generator and level shifters hold fewer transistors, the preamplifier's
       extracted fingers are merged, the calibration bench drives EVAL and
       READY itself, and the runs stop sooner after PGOOD.
     - Every deck prints cpu_s. The README's CPU table: 201 CPU minutes and
       27 minutes on 8 cores in the last CI run, against 195 and 30. A
       converter run takes 3.6 to 5.4 minutes against 2.5, so that target is
       missed.
   * - RV4
     - minor
     - CB fell to -0.35 V at tt and -0.40 V at ff_hot, 3.2 V during start-up.
     - S3 at 35 um and S4 at 150 um, so CB dips by about 1/14 of the flying
       voltage.
     - Rows cb_min_cycles, cb_min_mid_cell, cb_min_light_load,
       cb_min_mode_change, cb_min_cell_ramp and cb_min_forced_start (at least
       -0.3 V).
   * - RV5
     - minor
     - The boundary case of the search counted its bench offset from zero,
       so both cases landed mid-code.
     - The bench offset is counted from the DC copy's trip point of code
       10000, in the copy's step.
     - Row offset_after_boundary.
   * - RV6
     - minor
     - make converter ran two runs, printed rows at other conditions and
       ignored its status. Two decks were run by nothing, the sizing script
       disagreed with the schematic and bench code was written twice.
     - make converter runs one run and judges it by its own post script. The
       comparator deck became the drawn blocks' benches, the logic deck was
       removed, gmid/size.py derives the L 2 um loads, and the offset mirror
       and the smooth threshold live in benches/bench_common.spice.
     - make converter. tests/test_gmid_size.py.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - PR1
     - serious
     - The CPU table left out runs that the rows need.
     - Every run counted, and each deck prints its CPU time.
     - cpu_s of every bench; the README's CPU table from the last CI run.
   * - PR2
     - serious
     - Whole cycles start at a firing edge, where the rail can sit anywhere
       within a window of droop, up to 1.6 points of efficiency.
     - The output capacitor's change of energy is added to the delivered
       energy. Only loaded runs take whole-cycle figures.
     - tests/test_cycles.py fails a measure without the energy term.
   * - PR3
     - serious
     - A model bench with a search of its own can end one code away from the
       transistor run's.
     - The model bench reads the final code from its transistor run and takes
       that code's trip point from a DC copy of the preamplifier.
     - Row model_agreement at every corner (model/bench.py).
   * - PR4
     - serious
     - A logic bench that demands the nearest code fails a correct design
       near a threshold.
     - Nearest code only where the trip point is 3 sigma from every
       threshold, either neighbour elsewhere.
     - Row logic_bench (rtl/bafsc_cal_tb.sv), with its boundary sweep and
       forced wrong decisions.
   * - PR5
     - serious
     - With preamp and latch extracted, a schematic slip there moves no
       figure, and sc_switch has no short bench.
     - A planted slip in sc_switch caught by a row on the model's ripple.
     - Fault tests/faults/sc_switch_double_cfly.patch, caught by the row
       model_ripple at tt.

Review after the specification was built
----------------------------------------

The signed-off design was read again and run outside CI at the skewed
corners, from a real cell and through mode changes. BR findings concern the
built design and NR findings the release that followed it. BR3 to BR7 are not
built in this release and stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - NR1
     - serious
     - Start-up at 3.2 V: G4 to CB reached 3.35 V at tt and 3.37 V at
       ff_hot against the 3.3 V rating of sg13_hv, and S3's gate to drain
       3.27 V after PGOOD.
     - G4's strong pull-up stops once G4 is sensed near VBAT, and a weak
       pmos tops it up after the parallel state's current peak. G2 is held
       until S1 is off, so CT no longer rises above VBAT (Design failures,
       "Switch gate-to-drain above the rating at a 3.2 V cell").
     - Every converter-type run prints the largest gate-to-source,
       gate-to-drain and drain-to-source voltage of S1 to S4. Rows
       stress_cycles, stress_mid_cell and the other stress_* rows, at most
       3.3 V.
   * - NR2
     - serious
     - 1 nH of bond wire on VBAT rings on the die near 1 GHz and raises a
       run's CPU 1.28 times.
     - A damped decoupling block on the die (decap: 46 pF of cap_cmim behind
       4.7 ohm of rsil, Q near 1 with 1 nH). Bond-wire resistance in every
       run, the inductance in one row at tt. The CPU of one run was timed
       on the new fixture before the rows were added.
     - Row rail_error_bond_wire and stress_bond_wire at tt; every deck's
       cpu_s; the CPU table of the datasheet.
   * - NR3
     - serious
     - A decoupling capacitor that starts discharged delays the pin by RC
       and fails the start-up rows.
     - The capacitor at the VBAT pin starts charged to the cell's voltage
       (ic). The cell-ramp bench ramps the pin, and the datasheet states the
       time constant at insertion.
     - The converter rows on the new fixture; row cellramp_pgood.
   * - NR4
     - serious
     - sf, -20 C, 3.2 V: a converter run stopped with "timestep too small",
       and the latch decided one way at 1 mV either side of its trip point.
       ss, 85 C, 2.6 V: the latch took 9.4 ns (10.05 ns on a deck that
       resolves it) against 10 ns.
     - The stop and the one-way decisions were shown to be numerical and the
       decision deck now resolves each read decision. The latch core moved
       to the rated minimum lengths (6.0 ns at ss, 85 C, 2.6 V). The drawn
       blocks' configurations carry sf_cold and fs_hot. The converter decks
       hold a short step near each clock edge and through each latch
       decision, and the fixture starts the on-chip decoupling charged
       (Design failures, "Converter runs at a 4 ns step outside the clock
       windows" and "Converter runs at ff, 85 C stopped at their first time
       point").
     - Rows latch_decision, preamp_gain and preamp_bandwidth at five
       corners; make crossings (doc/crossings.rst).
   * - BR1
     - serious
     - Every bench fed VBAT from an ideal source, while the comparator and
       bias share VBAT and VSS with S1 and S4.
     - The fixture's cell with its resistance at -20, 27 and 85 C, the
       required decoupling at the pin, bond wires, input power at the pin,
       the clock on the cell's side, ripple on the capacitor's side of the
       VOUT wire.
     - Rows no_decoupling_pin_min, no_decoupling_biasok,
       no_decoupling_startup and no_decoupling_rail at ss_cold, 2.6 V.
   * - BR2
     - serious
     - The rail-error rows run seeds 1 to 4, while the worst residuals of the
       ten calibration seeds are other seeds.
     - A run at 3.2 V with +3 mV in series with the reference after
       CAL_DONE, the largest residual that offset_after allows, at each
       corner.
     - Row rail_error_worst_residual, at most 20 mV.
   * - BR3
     - minor
     - The trim step grows about 40 % from -20 to 85 C, so a rail calibrated
       cold and run hot carries a few millivolts more.
     - Not built in this release.
     - Open: make model-records is to record the drift.
   * - BR4
     - serious
     - The model takes its final code from the transistor run that it is
       compared with.
     - Not built in this release.
     - Open: row model_agreement from the model's own search.
   * - BR5
     - serious
     - The reset test samples the outputs for 4 clocks after each release, so
       a register left out of the reset passes it.
     - Not built in this release.
     - Open: logic_reset through calibration to PGOOD.
   * - BR6
     - minor
     - The datasheet labels every macro row as the whole macro, and a row
       with no limit shows its first value.
     - Partly: the model bench's transistor figures are labelled as
       transistors. The rest is not built in this release.
     - Open: the datasheet generator's tests.
   * - BR7
     - minor
     - Halving Cfly in the model or taking the smallest peak current leaves
       every model test passing.
     - Not built in this release.
     - Open: known-answer tests in pytest.
   * - BR8
     - minor
     - .ci/run stopped at its first pip call on a stock Debian python
       (externally-managed-environment).
     - The Python packages go into build/venv, first on PATH for every
       recipe and for the sign-off's post scripts.
     - .ci/run with PATH holding only the system's directories and an empty
       HOME.
   * - BR9
     - serious
     - EN tied to a cell inserted at -20 C let PGOOD rise below 2.6 V and
       the rail leave its band.
     - Documents name the missing undervoltage lock-out and ask for EN low
       until 2.6 V.
     - Run outside CI.
