"""Converter figures from one run of benches/converter.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform as wf  # noqa: E402

NAMES = ["vbat", "vout", "ibat", "pgood", "en", "clk", "vref", "g2", "cb", "calv", "isense", "iload"]
SETTLE = 4e-6
WINDOW = 8e-6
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
    found.append(("vout_at_pgood_v", float(wf.mean(time, vout, t_pgood - 0.25e-6, t_pgood))))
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


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"converter_post: reading {folder / 'converter.dat'}")
    try:
        wave = wf.read_wrdata(folder / "converter.dat", NAMES)
        found = figures(wave)
    except wf.MeasureError as error:
        print(f"converter_post: {error}")
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
