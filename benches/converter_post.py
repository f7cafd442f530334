"""Converter figures from one run of benches/converter.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform as wf  # noqa: E402

NAMES = ["vbat", "vout", "ibat", "pgood", "en", "clk", "vref", "g2", "cb", "calv", "isense", "iload"]
SETTLE = 3e-6
WINDOW = 6e-6
WITHIN = 0.022
AVERAGE_SPAN = 1e-6
QUIET_CYCLES = 8


def figures(wave):
    """All figures of one run, as (name, value) pairs in print order."""
    time, vout = wave["time"], wave["vout"]
    vdd = float(wave["vbat"].mean())
    half = vdd / 2
    rail_half = 0.55
    found = []

    # Start-up
    t_en = wf.crossing(time, wave["en"], half, "rise")
    t_pgood = wf.crossing(time, wave["pgood"], rail_half, "rise", t_en)
    t_cal_end = wf.crossing(time, wave["calv"], half, "fall", t_en)
    vref = wf.mean(time, wave["vref"], t_en, time[-1])
    t_within = wf.settle_time(time, vout, vref, WITHIN, AVERAGE_SPAN, t_pgood)
    found.append(("t_start_us", (max(t_pgood, t_within) - t_en) * 1e6))
    found.append(("t_pgood_us", (t_pgood - t_en) * 1e6))
    at_pgood = wf.mean(time, vout, t_pgood - 0.25e-6, t_pgood)
    found.append(("vout_at_pgood_v", at_pgood))
    found.append(("pgood_rail_err_mv", abs(at_pgood - vref) * 1e3))
    found.append(("fires_cal_to_pgood", wf.crossings(time, wave["g2"], half, t_cal_end, t_pgood)))

    # Regulation window
    start = t_pgood + SETTLE
    stop = start + WINDOW
    load = wf.mean(time, wave["iload"], start, stop)
    found.append(("rail_err_mv", abs(wf.mean(time, vout, start, stop) - vref) * 1e3))
    found.append(("ripple_mv", wf.peak_to_peak(time, vout, start, stop) * 1e3))
    found.append(("iload_ua", load * 1e6))
    p_in = wf.mean(time, -wave["vbat"] * wave["ibat"], start, stop)
    if load > 1e-6:
        p_out = wf.mean(time, vout * wave["iload"], start, stop)
        found.append(("eff_pct", 100 * p_out / p_in))
    found.append(("transfers_per_us", wf.crossings(time, wave["g2"], half, start, stop) / (stop - start) * 1e-6))

    # Limits seen over the whole run
    found.append(("cb_min_v", wf.extreme(time, wave["cb"], t_en, time[-1], "min")))
    found.append(("vout_max_v", wf.extreme(time, vout, t_en, time[-1], "max")))

    # Controller current at no load, over whole clock cycles with no transfer
    if load <= 1e-6:
        quiet_start, quiet_stop = wf.clock_window(time, wave["clk"], half, t_pgood + 1e-6, QUIET_CYCLES)
        transfers = wf.crossings(time, wave["g2"], half, quiet_start, quiet_stop)
        found.append(("transfers_in_window", transfers))
        current = wf.mean(time, -wave["ibat"], quiet_start, quiet_stop) * 1e6 if transfers == 0 else float("nan")
        found.append(("i_ctl_ua", current))
        found.append(("i_rail_pin_ua", -wf.mean(time, wave["isense"], quiet_start, quiet_stop) * 1e6))
    return found


def reenable_figures(wave):
    """Figures of a run whose EN falls after PGOOD and rises again."""
    time, vout = wave["time"], wave["vout"]
    half = float(wave["vbat"].mean()) / 2
    t_en = wf.crossing(time, wave["en"], half, "rise")
    t_pgood = wf.crossing(time, wave["pgood"], 0.55, "rise", t_en)
    t_off = wf.crossing(time, wave["en"], half, "fall", t_pgood)
    t_on = wf.crossing(time, wave["en"], half, "rise", t_off)
    t_pgood_again = wf.crossing(time, wave["pgood"], 0.55, "rise", t_on)
    vref = wf.mean(time, wave["vref"], t_en, time[-1])
    at_pgood = wf.mean(time, vout, t_pgood_again - 0.25e-6, t_pgood_again)
    return [
        ("t_off_us", (t_on - t_off) * 1e6),
        ("pgood_low_v", wf.extreme(time, wave["pgood"], t_off + 0.5e-6, t_on, "max")),
        ("t_pgood_us", (t_pgood_again - t_on) * 1e6),
        ("vout_max_v", wf.extreme(time, vout, t_off, time[-1], "max")),
        ("vout_at_pgood_v", at_pgood),
        ("pgood_rail_err_mv", abs(at_pgood - vref) * 1e3),
        ("cb_min_v", wf.extreme(time, wave["cb"], t_en, time[-1], "min")),
    ]


def cellramp_figures(wave):
    """Figures of a run whose cell ramps up from 0 with EN tied to it."""
    time, vout, vbat = wave["time"], wave["vout"], wave["vbat"]
    final = float(vbat[-1])
    t_cell = wf.crossing(time, vbat, 0.999 * final, "rise")
    t_pgood = wf.crossing(time, wave["pgood"], 0.55, "rise")
    vref = wf.mean(time, wave["vref"], t_cell, time[-1])
    at_pgood = wf.mean(time, vout, t_pgood - 0.25e-6, t_pgood)
    return [
        ("t_pgood_us", (t_pgood - t_cell) * 1e6),
        ("vout_max_v", wf.extreme(time, vout, time[0], time[-1], "max")),
        ("vout_at_pgood_v", at_pgood),
        ("pgood_rail_err_mv", abs(at_pgood - vref) * 1e3),
        ("cb_min_v", wf.extreme(time, wave["cb"], time[0], time[-1], "min")),
    ]


CASES = {"startup": ("converter.dat", figures), "reenable": ("reenable.dat", reenable_figures),
         "cellramp": ("cellramp.dat", cellramp_figures)}


def main():
    arguments = sys.argv[1:]
    case = "startup"
    if arguments[:1] == ["--case"]:
        case, arguments = arguments[1], arguments[2:]
    if case not in CASES:
        print(f"converter_post: unknown case {case!r}")
        return 1
    data, measure = CASES[case]
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    print(f"converter_post: reading {folder / data}")
    try:
        wave = wf.read_wrdata(folder / data, NAMES)
        found = measure(wave)
    except wf.MeasureError as error:
        print(f"converter_post: {error}")
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
