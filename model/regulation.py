"""Event model of the converter's regulation loop."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import waveform as wf  # noqa: E402

# Converter fixture (benches/converter_fixture.spice)
COUT = 4.7e-9
ESR = 0.1
RLOGIC = 367e3

# Decision edges of the 4 MHz clock
HALF_PERIOD = 125e-9

# Whole-cycle window, as the converter bench takes it
SETTLE = 10e-6
CYCLE_SPAN = 5e-6


class ModelError(Exception):
    """Parameters or a run that the model cannot use."""


@dataclass
class Packet:
    """Charge into a held rail for one transfer into a state, linear in the rail."""

    charge: float  # C, at the rail voltage rail
    slope: float  # C/V
    rail: float  # V

    def at(self, vout):
        return self.charge + self.slope * (vout - self.rail)


@dataclass
class Parameters:
    """What the model takes from block runs at one corner and cell voltage."""

    series: Packet  # transfer into the series state (S1, S2 on)
    parallel: Packet  # transfer into the parallel state (S3, S4 on)
    delay: float  # s, firing clock edge to the transfer's charge centroid
    peak_current: float  # A, largest current into the rail during a transfer
    trip: float  # V, comparator trip point less VREF, of the final trim code
    vref: float = 1.1

    def cfly(self):
        """The flying capacitance that the packets' slope implies: each packet falls by 2 Cfly a volt."""
        return -(self.series.slope + self.parallel.slope) / 4

    def check(self):
        for name, packet in (("series", self.series), ("parallel", self.parallel)):
            if not packet.charge > 0:
                raise ModelError(f"the {name} packet is {packet.charge:g} C, not positive")
            if not packet.slope < 0:
                raise ModelError(f"the {name} packet's slope is {packet.slope:g} C/V, not negative")
        if not 0 < self.delay < HALF_PERIOD:
            raise ModelError(f"the delay {self.delay * 1e9:g} ns does not lie within one decision window")
        if not all(map(math.isfinite, (self.peak_current, self.trip, self.vref))):
            raise ModelError("a parameter is not finite")


def simulate(parameters, load, run):
    """Run the loop for run seconds at load amperes; returns time, rail at the pin, and a series flag.

    The rail starts at the trip point in the parallel state. Each decision edge compares
    the rail with VREF plus the trip offset. A "below" fires a transfer after the delay,
    which flips the state and lifts the rail by the packet over the rail's capacitance.
    """
    parameters.check()
    capacitance = COUT + parameters.cfly()
    threshold = parameters.vref + parameters.trip
    vout = threshold
    series = False
    t = 0.0
    times, rails, states = [0.0], [vout], [0.0]

    for edge in range(1, int(run / HALF_PERIOD) + 1):
        at_edge = edge * HALF_PERIOD

        # Droop under the load and the logic's share
        vout -= (load + vout / RLOGIC) * (at_edge - t) / capacitance
        t = at_edge
        times.append(t), rails.append(vout), states.append(float(series))
        if vout >= threshold:
            continue

        # Fire one transfer after the delay
        fired = t + parameters.delay
        vout -= (load + vout / RLOGIC) * parameters.delay / capacitance
        series = not series
        packet = parameters.series if series else parameters.parallel
        step = packet.at(vout) / capacitance
        spike = ESR * parameters.peak_current
        times += [fired, fired, fired]
        rails += [vout, vout + spike, vout + step]
        states += [float(not series), float(series), float(series)]
        vout += step
        t = fired

    return np.array(times), np.array(rails), np.array(states)


def regulation(parameters, load):
    """Mean rail error and ripple (V) over whole transfer cycles after the loop settles.

    At 200 uA this is the converter bench's window: 5 us of whole cycles. At light load a
    cycle outlasts that, so the settling time and the span grow to three cycles each.
    """
    period = (parameters.series.charge + parameters.parallel.charge) / max(load, 1e-9)
    settle, span = max(SETTLE, 3 * period), max(CYCLE_SPAN, 3 * period)
    time, rail, series = simulate(parameters, load, settle + span + 3 * period)
    start, stop = wf.cycle_window(time, series, 0.5, settle, span)
    return {
        "rail_err": wf.mean(time, rail, start, stop) - parameters.vref,
        "ripple": wf.peak_to_peak(time, rail, start, stop),
        "cycles": int(np.count_nonzero(np.diff(series[(time >= start) & (time < stop)]) > 0)),
        "window": stop - start,
    }
