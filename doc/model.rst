Regulation model
================

model/regulation.py describes the converter's regulation loop as events at
the edges of the 4 MHz clock. It predicts the mean rail error and the ripple
at 200 uA from three block runs at the same corner, and the model bench
(model/bench.py) holds it against one transistor run of the converter. The
model is also the tool for records that are too long for CI: sweeps of cell
voltage and load, and the rail error with the worst calibration residual
(``make model-records``, doc/model_records.rst).

Equations
---------

Between two decision edges the rail, with the flying capacitor in parallel
with the output capacitor in either state, falls under the load and the
logic's current:

.. math::

   \frac{dV}{dt} = -\frac{I_{load} + V / R_{logic}}{C_{out} + C_{fly}}

At each clock edge the comparator reads the rail. It decides "below" when
:math:`V < V_{REF} + V_{trip}`, where :math:`V_{trip}` is the trip point of
the final trim code. A "below" fires one transfer a delay :math:`t_d` after
the edge. The transfer flips the switch cell into its other state and lifts
the rail by its packet over the rail's capacitance:

.. math::

   \Delta V = \frac{q_{state}(V)}{C_{out} + C_{fly}}, \qquad
   q_{state}(V) = q_{state}(V_{REF}) + \frac{dq_{state}}{dV} (V - V_{REF})

The packet is the charge that one transfer moves into a rail held at
:math:`V`. For an ideal 2:1 cell it is :math:`C_{fly} (V_{BAT} - 2V)`, so
each packet falls by :math:`2 C_{fly}` a volt, and the model takes
:math:`C_{fly}` from the measured slopes. The output capacitor's ESR adds a
spike of :math:`R_{ESR} i_{peak}` at the transfer. The rail error and the
ripple are taken over whole transfer cycles, from the start of a series state
to the start of a later one, 5 us or more after 10 us of settling, as the
converter bench takes them.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Parameter
     - Block run
     - How it is read
   * - :math:`q_{series}`, :math:`q_{parallel}` and their slopes
     - model/packet.sp: bias, preamplifier, latch, clock generator and switch
       cell, with the rail held at VREF - 10 mV and then VREF + 10 mV
     - Charge into the rail's source from each firing clock edge over three
       decision windows, for each state and rail level
   * - :math:`t_d`
     - model/packet.sp
     - The charge centroid of each transfer after its firing edge
   * - :math:`i_{peak}`
     - model/packet.sp
     - The largest current into the rail
   * - :math:`V_{trip}`
     - model/trip.sp: a DC copy of the preamplifier with the final code
     - The input at which the outputs balance, held there by a slow servo
   * - Final trim code
     - The model bench's own transistor run of the converter
     - The trim bits on the cell side at the end of the run
   * - :math:`C_{out}`, :math:`R_{ESR}`, :math:`R_{logic}`
     - benches/converter_fixture.spice
     - 4.7 nF, 0.1 ohm, 367 kohm (3 uA for the logic)

The model runs no trim search of its own. At zero overdrive two searches can
end one code apart (the DC copy at tt ends on code 15, the transistor run on
code 16), which would move the trip point by a whole step, so the code comes
from the transistor run.

Left out
--------

The preamplifier's lag (about 20 ns at 8 MHz of bandwidth) and the time from
the clock edge to EVAL are not modelled: the rail is read at the edge itself.
At 200 uA the rail falls about 0.8 mV in 20 ns. The transfer is a step at its
charge centroid, and the rail-side current of the macro's own gates (under
0.1 uA) is left out. The model has no decision noise, and mismatch enters
only through the trip point.

Agreement
---------

The model bench runs at each corner's own cell voltage and 200 uA. The
figures below come from the CI run of commit 2ce028b (the same in the run of
099f496): the model's from the model, the transistors' from the bench's own
converter run (bias, clock
generator, switch cell and level shifters from their schematics,
preamplifier and latch extracted). Row model_agreement holds the gap in mean
rail error to 5 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3.0 V
     - ss_cold, 2.6 V
     - ff_hot, 3.2 V
   * - Final trim code (transistor run)
     - 16
     - 16
     - 16
   * - Trip point of that code (DC copy)
     - -0.845 mV
     - -0.700 mV
     - -1.034 mV
   * - Packet, series and parallel state
     - 73.5, 74.5 pC
     - 40.1, 41.1 pC
     - 82.9, 83.8 pC
   * - Cfly from the packets' slope
     - 92.7 pF
     - 101.9 pF
     - 83.4 pF
   * - Delay, edge to charge centroid
     - 53.0 ns
     - 66.9 ns
     - 48.6 ns
   * - Mean rail error, model
     - +2.46 mV
     - -1.91 mV
     - +2.65 mV
   * - Mean rail error, transistors
     - +2.01 mV
     - -1.74 mV
     - +2.80 mV
   * - Gap (row model_agreement)
     - 0.45 mV
     - 0.17 mV
     - 0.15 mV
   * - Ripple, model
     - 18.8 mV
     - 13.7 mV
     - 22.8 mV
   * - Ripple, transistors
     - 18.4 mV
     - 10.6 mV
     - 20.3 mV

The model's ripple reads 0.4 to 3.1 mV higher than the transistors'. The
difference was not analysed further. The model lifts the rail in one step,
where the transistors' rail rises over some tens of nanoseconds while the load
still pulls it down, which is one candidate.

The row model_ripple (30 mV at tt) holds the model's ripple, so that a slip in
the switch cell moves a figure. The planted fault tests/faults/sc_switch_double_cfly.patch
gives every Cfly unit m=2. In both CI runs the packet run measured 147.5 pC and
148.4 pC and the model's ripple rose from 18.8 mV to 34.2 mV, so the row failed
as it must. The bench's own converter run then had no 5 us window of whole
cycles, and it printed the transistor figures and the gap as failed.
