"""Converter waveform measures against signals with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import converter_post  # noqa: E402
import pfm_trace as pfm  # noqa: E402
import waveform as wf  # noqa: E402

FIRST_AFTER_PGOOD = int((pfm.PGOOD - pfm.FIRST_EDGE) / pfm.HALF_PERIOD) + 1


def write_wrdata(path, time, columns):
    rows = []
    for index, moment in enumerate(time):
        words = []
        for column in columns:
            words += [f"{moment:.12e}", f"{column[index]:.12e}"]
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")


def test_crossing_rise_and_fall():
    print("crossing: ramp up then down")
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 2.0, 0.0])
    assert wf.crossing(time, values, 0.5, "rise") == pytest.approx(0.25)
    assert wf.crossing(time, values, 0.5, "fall") == pytest.approx(1.75)
    with pytest.raises(wf.MeasureError):
        wf.crossing(time, values, 0.5, "rise", after=0.5)
    with pytest.raises(wf.MeasureError):
        wf.crossing(time, values, 3.0, "rise")


def test_mean_of_ramp_and_sine():
    print("mean: ramp and whole sine periods")
    time = np.linspace(0, 1e-6, 2001)
    assert wf.mean(time, 2 * time / 1e-6, 0, 1e-6) == pytest.approx(1.0, rel=1e-6)
    assert wf.mean(time, 2 * time / 1e-6, 0.5e-6, 1e-6) == pytest.approx(1.5, rel=1e-6)
    sine = 1.1 + 0.01 * np.sin(2 * np.pi * time / 0.25e-6)
    assert wf.mean(time, sine, 0, 1e-6) == pytest.approx(1.1, abs=1e-6)
    with pytest.raises(wf.MeasureError):
        wf.mean(time, sine, 0.5e-6, 2e-6)
    with pytest.raises(wf.MeasureError):
        wf.mean(time, sine, 0.5e-6, 0.5e-6)


def test_peak_to_peak_and_extremes():
    print("peak to peak: triangle of 20 mV")
    time = np.linspace(0, 4e-6, 4001)
    triangle = 1.1 + 0.01 * (2 * np.abs((time / 1e-6) % 1 - 0.5) * 2 - 1)
    assert wf.peak_to_peak(time, triangle, 0.2e-6, 3.8e-6) == pytest.approx(0.02, rel=1e-3)
    assert wf.extreme(time, triangle, 0, 4e-6, "min") == pytest.approx(1.09, abs=1e-5)
    assert wf.extreme(time, triangle, 0, 4e-6, "max") == pytest.approx(1.11, abs=1e-5)


def test_crossings_count():
    print("crossings: 4 MHz square wave over 2 us")
    time = np.linspace(0, 2e-6, 20001)
    square = np.where((time % 250e-9) < 125e-9, 0.0, 3.0)
    assert wf.crossings(time, square, 1.5, 0, 1.99e-6) == 15
    assert wf.crossings(time, square, 1.5, 0.1e-6, 0.6e-6) == 4


def test_settle_time_after_step():
    print("settle: 100 mV step down, 1 us average within 22 mV")
    time = np.linspace(0, 10e-6, 100001)
    values = np.where(time < 5e-6, 1.2, 1.1)
    # The average over the next 1 us is within 22 mV once at most 22 % of it lies before the step.
    assert wf.settle_time(time, values, 1.1, 0.022, 1e-6, 2e-6) == pytest.approx(4.78e-6, abs=15e-9)
    rising = np.where(time < 5e-6, 1.0, 1.1)
    assert wf.settle_time(time, rising, 1.1, 0.022, 1e-6, 2e-6) == pytest.approx(4.78e-6, abs=15e-9)
    assert wf.settle_time(time, values, 1.1, 0.022, 1e-6, 6e-6) == pytest.approx(6e-6, abs=15e-9)
    with pytest.raises(wf.MeasureError):
        wf.settle_time(time, values + 0.05, 1.1, 0.022, 1e-6, 2e-6)


def test_clock_window_is_whole_cycles():
    print("clock window: 8 cycles of 250 ns")
    time = np.linspace(0, 4e-6, 40001)
    clock = np.where((time % 250e-9) < 125e-9, 3.0, 0.0)
    start, stop = wf.clock_window(time, clock, 1.5, 0.3e-6, 8)
    assert start == pytest.approx(0.5e-6, abs=1e-9)
    assert stop - start == pytest.approx(2e-6, abs=1e-9)


def test_read_wrdata_rejects_bad_files(tmp_path):
    print("wrdata: good, missing, garbled and short files")
    good = tmp_path / "good.dat"
    write_wrdata(good, [0.0, 1e-9, 2e-9], [[1, 2, 3], [4, 5, 6]])
    wave = wf.read_wrdata(good, ["a", "b"])
    assert list(wave["b"]) == [4, 5, 6]
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(tmp_path / "none.dat", ["a", "b"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0 4\n1e-9 x 1e-9 5\n")
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(garbled, ["a", "b"])
    short = tmp_path / "short.dat"
    short.write_text("0 1 0 4\n1e-9 2\n")
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(short, ["a", "b"])
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(good, ["a"])


def converter_wave(load, rail=1.105, transfers_late=False):
    """A synthetic converter run: EN at 0.2 us, CALV falls at 9 us, PGOOD at 10 us, 26 us long.

    With a load, transfers every third clock edge carry exactly the load's charge.
    """
    transfers = []
    if load > 0:
        transfers = pfm.regular(FIRST_AFTER_PGOOD, 120, load=load)
    if transfers_late:
        late = int((11.3e-6 - pfm.FIRST_EDGE) / pfm.HALF_PERIOD)
        transfers = [(late, 30e-9, 10e-12), (late + 2, 30e-9, 10e-12)]
    return pfm.PfmRun(transfers, stop=26e-6, load=load, rail=rail)


def test_converter_figures_at_load():
    print("converter figures: 200 uA, transfers every third edge")
    run = converter_wave(200e-6)
    found = dict(converter_post.figures(run.wave()))
    start, stop = run.window(pfm.PGOOD + converter_post.SETTLE, converter_post.CYCLE_SPAN)
    assert found["rail_err_mv"] == pytest.approx((run.mean(start, stop) - 1.1) * 1e3, abs=0.02)
    # Pout = VOUT * 200 uA, Pin = 3 V * (10 uA + 100 uA), the rail back where it started
    assert run.vcap(stop) == pytest.approx(run.vcap(start), abs=1e-12)
    assert found["eff_pct"] == pytest.approx(100 * run.mean(start, stop) * 200 / (3 * 110), abs=0.02)
    assert found["t_pgood_us"] == pytest.approx(9.8, abs=0.01)
    assert found["t_start_us"] == pytest.approx(9.8, abs=0.01)
    assert found["cb_min_v"] == pytest.approx(-0.2)
    assert "i_ctl_ua" not in found


def test_converter_rail_below_gives_same_error():
    print("converter figures: rail 5 mV high and 5 mV low read 5 mV")
    run = converter_wave(200e-6)
    start, stop = run.window(pfm.PGOOD + converter_post.SETTLE, converter_post.CYCLE_SPAN)
    sawtooth = run.mean(start, stop) - run.rail
    for offset in (0.005, -0.005):
        found = dict(converter_post.figures(converter_wave(200e-6, rail=1.1 + offset - sawtooth).wave()))
        assert found["rail_err_mv"] == pytest.approx(5.0, abs=0.02)


def test_converter_start_waits_for_rail():
    print("converter figures: rail 40 mV high at PGOOD settles later")
    wave = converter_wave(200e-6).wave()
    late = (wave["time"] > 10e-6) & (wave["time"] < 12e-6)
    wave["vout"][late] = 1.14
    wave["vout"][wave["time"] >= 12e-6] = 1.105
    found = dict(converter_post.figures(wave))
    assert found["t_pgood_us"] == pytest.approx(9.8, abs=0.01)
    # The next 1 us averages within 22 mV once at most 48.6 % of it sits at 1.14 V.
    assert found["t_start_us"] == pytest.approx(12 - 0.486 - 0.2, abs=0.02)


def test_controller_current_without_and_with_transfers():
    print("controller current: quiet window, then a transfer inside it")
    found = dict(converter_post.figures(converter_wave(0.0).wave()))
    assert found["transfers_in_window"] == 0
    assert found["i_ctl_ua"] == pytest.approx(10.0, rel=1e-3)
    assert found["i_rail_pin_ua"] == pytest.approx(3.0, rel=1e-3)
    assert "eff_pct" not in found
    busy = dict(converter_post.figures(converter_wave(0.0, transfers_late=True).wave()))
    assert busy["transfers_in_window"] == 2
    assert math.isnan(busy["i_ctl_ua"])


def test_post_fails_on_missing_and_garbled_runs(tmp_path, capsys):
    print("converter post: missing and garbled data must fail")
    sys.argv = ["converter_post.py", str(tmp_path)]
    assert converter_post.main() == 1
    (tmp_path / "converter.dat").write_text("0 1\nnot numbers\n")
    assert converter_post.main() == 1
    assert "converter_post:" in capsys.readouterr().out


def reenable_wave(first_peak, second_peak, pgood_again=True):
    """A synthetic re-enable run: PGOOD at 10 us, EN low from 11 to 13 us, PGOOD again at 20 us."""
    wave = converter_wave(200e-6).wave()
    time, vdd = wave["time"], 3.0
    wave["en"] = np.where((time > 0.2e-6) & ((time < 11e-6) | (time > 13e-6)), vdd, 0.0)
    wave["pgood"] = np.where(((time > 10e-6) & (time < 11.01e-6)) | ((time > 20e-6) & pgood_again), 1.1, 0.0)
    wave["vout"] = np.full_like(time, 1.1)
    wave["vout"][(time > 12e-6) & (time < 12.1e-6)] = first_peak
    wave["vout"][(time > 16e-6) & (time < 16.1e-6)] = second_peak
    return wave


def test_reenable_figures_and_worst_peak_in_both_orders():
    print("re-enable figures: 2 us off, PGOOD 7 us after EN, highest rail peak")
    for first, second in ((1.13, 1.16), (1.16, 1.13)):
        found = dict(converter_post.reenable_figures(reenable_wave(first, second)))
        assert found["t_off_us"] == pytest.approx(2.0, abs=0.01)
        assert found["t_pgood_us"] == pytest.approx(7.0, abs=0.01)
        assert found["vout_max_v"] == pytest.approx(1.16)
        assert found["pgood_low_v"] == pytest.approx(0.0)
        assert found["pgood_rail_err_mv"] == pytest.approx(0.0, abs=0.01)


def test_reenable_without_second_pgood_fails():
    print("re-enable figures: PGOOD never returns, so the measure fails")
    with pytest.raises(wf.MeasureError):
        converter_post.reenable_figures(reenable_wave(1.1, 1.1, pgood_again=False))


def test_cellramp_figures():
    print("cell-ramp figures: cell final at 10.2 us, PGOOD at 20 us")
    wave = converter_wave(200e-6).wave()
    time = wave["time"]
    wave["vbat"] = 3.0 * np.clip((time - 0.2e-6) / 10e-6, 0, 1)
    wave["pgood"] = np.where(time > 20e-6, 1.1, 0.0)
    found = dict(converter_post.cellramp_figures(wave))
    assert found["t_pgood_us"] == pytest.approx(20 - 10.19, abs=0.02)
    assert found["cb_min_v"] == pytest.approx(-0.2)
    wave["pgood"] = np.zeros_like(time)
    with pytest.raises(wf.MeasureError):
        converter_post.cellramp_figures(wave)


def test_post_rejects_unknown_case(capsys):
    print("converter post: an unknown case must fail")
    sys.argv = ["converter_post.py", "--case", "nokind", "."]
    assert converter_post.main() == 1
