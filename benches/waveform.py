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


def crossing(time, values, level, edge="rise", after=None):
    """The first time after 'after' at which values cross level on the given edge, interpolated."""
    above = values > level
    if edge == "rise":
        hits = np.where(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        hits = np.where(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    for index in hits:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or at >= after:
            return float(at)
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


def mean(time, values, start, stop):
    """The time average of values over [start, stop]."""
    _check_window(time, start, stop)
    running = _integral(time, values)
    return float((np.interp(stop, time, running) - np.interp(start, time, running)) / (stop - start))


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

