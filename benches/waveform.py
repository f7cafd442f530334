"""Waveform measures for the converter benches."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measure that cannot give a figure: no data, no crossing, a window outside the run."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one vector per name, as {name: array} plus 'time'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    found = {"time": time}
    for index, name in enumerate(names):
        found[name] = data[:, 2 * index + 1]
    return found


def edges(time, values, level, edge="rise"):
    """Every time at which values cross level on the given edge (rise, fall or either), interpolated."""
    above = values > level
    if edge == "rise":
        hits = np.where(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        hits = np.where(above[:-1] & ~above[1:])[0]
    elif edge == "either":
        hits = np.where(above[:-1] != above[1:])[0]
    else:
        raise ValueError(f"edge is rise, fall or either, not {edge!r}")
    t0, t1, v0, v1 = time[hits], time[hits + 1], values[hits], values[hits + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, values, level, edge="rise", after=None):
    """The first time after 'after' at which values cross level on the given edge, interpolated."""
    hits = edges(time, values, level, edge)
    if after is not None:
        hits = hits[hits >= after]
    if hits.size:
        return float(hits[0])
    raise MeasureError(f"no {edge} through {level:g}" + (f" after {after:g} s" if after is not None else ""))


def crossings(time, values, level, start, stop):
    """The number of crossings of level, either way, within [start, stop]."""
    _check_window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    above = values[inside] > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def _check_window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")


def _integral(time, values):
    """The running integral of values over time, trapezoidal."""
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def integral(time, values, start, stop):
    """The integral of values over [start, stop]."""
    _check_window(time, start, stop)
    running = _integral(time, values)
    return float(np.interp(stop, time, running) - np.interp(start, time, running))


def mean(time, values, start, stop):
    """The time average of values over [start, stop]."""
    return integral(time, values, start, stop) / (stop - start)


def value_at(time, values, at):
    """The value at one moment, interpolated."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, values))


def peak_to_peak(time, values, start, stop):
    """The largest minus the smallest value within [start, stop], ends interpolated."""
    _check_window(time, start, stop)
    inside = values[(time >= start) & (time <= stop)]
    ends = np.interp([start, stop], time, values)
    window = np.concatenate((inside, ends))
    return float(window.max() - window.min())


def extreme(time, values, start, stop, kind):
    """The minimum or maximum of values within [start, stop]."""
    _check_window(time, start, stop)
    window = np.concatenate((values[(time >= start) & (time <= stop)], np.interp([start, stop], time, values)))
    return float(window.min() if kind == "min" else window.max())


def settle_time(time, values, target, tolerance, span, after, step=10e-9):
    """The first time t >= after at which the average over [t, t + span] lies within tolerance of target."""
    running = _integral(time, values)
    candidates = np.arange(after, time[-1] - span + step / 2, step)
    candidates = candidates[candidates + span <= time[-1]]
    if after < time[0] or candidates.size == 0:
        raise MeasureError(f"no {span * 1e6:g} us window from {after:g} s within the run")
    averages = (np.interp(candidates + span, time, running) - np.interp(candidates, time, running)) / span
    inside = np.where(np.abs(averages - target) <= tolerance)[0]
    if inside.size == 0:
        raise MeasureError(f"the {span * 1e6:g} us average never comes within {tolerance * 1e3:g} mV of {target:g} V")
    return float(candidates[inside[0]])


def clock_window(time, clock, level, after, cycles):
    """A window of whole clock cycles, starting at the first rising edge after 'after'."""
    start = crossing(time, clock, level, "rise", after)
    stop = start
    for _ in range(cycles):
        stop = crossing(time, clock, level, "rise", stop + 1e-12)
    return start, stop


def cycle_window(time, series, level, after, span):
    """Whole transfer cycles: the first series-state start at or after 'after' to the first one at least span later."""
    starts = edges(time, series, level, "rise")
    starts = starts[starts >= after]
    if starts.size == 0:
        raise MeasureError(f"no series state starts after {after:g} s")
    ends = starts[starts >= starts[0] + span]
    if ends.size == 0:
        raise MeasureError(f"no series state starts {span * 1e6:g} us or more after the one at {starts[0]:g} s, "
                           f"so the run ({time[-1]:g} s) holds no whole-cycle window")
    return float(starts[0]), float(ends[0])


def efficiency(time, v_in, i_in, v_out, i_out, v_cap, capacitance, start, stop):
    """Energy delivered over energy drawn within [start, stop].

    i_in is the current drawn from the source and i_out the current into the load. The change of
    the output capacitor's energy, from its own node v_cap, counts as delivered.
    """
    drawn = integral(time, v_in * i_in, start, stop)
    if not drawn > 0:
        raise MeasureError(f"no energy drawn from {start:g} to {stop:g} s ({drawn:g} J)")
    stored = 0.5 * capacitance * (value_at(time, v_cap, stop) ** 2 - value_at(time, v_cap, start) ** 2)
    return (integral(time, v_out * i_out, start, stop) + stored) / drawn


def _highest(time, values, start, stop):
    """The time of the largest value within [start, stop], ends included."""
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(moments[np.argmax(levels)])


def troughs(time, values, starts):
    """The lowest value between the peaks that follow consecutive transfer starts.

    Each peak is the highest value from one start to the next, so the last start only closes the
    last peak. The rail keeps falling for a few ns after a gate crosses, until the switch conducts,
    so a plain minimum between two starts would pick up the trough before the first of them.
    """
    starts = np.asarray(starts, dtype=float)
    if starts.size < 4:
        raise MeasureError(f"{starts.size} transfer starts, at least 4 needed for two troughs")
    peaks = [_highest(time, values, first, second) for first, second in zip(starts[:-1], starts[1:])]
    lowest = []
    for first, second in zip(peaks[:-1], peaks[1:]):
        if second > first:
            lowest.append(extreme(time, values, first, second, "min"))
        else:
            lowest.append(value_at(time, values, first))
    return np.array(lowest)


def firing_edges(clock_edges, starts):
    """For each transfer start, the index of the last clock edge before it."""
    index = np.searchsorted(clock_edges, starts, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("a transfer starts before the first clock edge")
    return index


def turn_on(clock_edges, starts):
    """The largest delay from the firing clock edge to the transfer's start."""
    if len(starts) == 0:
        raise MeasureError("no transfer to time")
    return float(np.max(starts - clock_edges[firing_edges(clock_edges, starts)]))


def at_next_edge(time, values, clock_edges, starts):
    """For each transfer, the value at the clock edge after the one that fired it."""
    following = firing_edges(clock_edges, starts) + 1
    if np.any(following >= len(clock_edges)):
        raise MeasureError("the run ends before the clock edge after a transfer")
    return np.array([value_at(time, values, at) for at in clock_edges[following]])


def back_to_back(clock_edges, transfers, start, stop):
    """The number of transfers in [start, stop) fired at the clock edge right after the previous transfer's."""
    transfers = np.sort(np.asarray(transfers, dtype=float))
    first = max(int(np.searchsorted(transfers, start, side="left")) - 1, 0)
    transfers = transfers[first:]
    fired = firing_edges(clock_edges, transfers)
    inside = (transfers[1:] >= start) & (transfers[1:] < stop)
    return int(np.count_nonzero(inside & (fired[1:] == fired[:-1] + 1)))
