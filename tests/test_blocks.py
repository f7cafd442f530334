"""Block currents and gate energy against a synthetic run with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import blocks_post  # noqa: E402
import converter_post  # noqa: E402
import pfm_trace as pfm  # noqa: E402
import waveform as wf  # noqa: E402

STEADY = {"bias": 2e-6, "preamp": 4.5e-6, "latch": 1e-6, "clkgen": 3e-6, "sc_switch": 0.0, "lvlshift": 0.4e-6}
GATE_CHARGE = 1.5e-12
PULSE = 10e-9


def block_currents(run, wave):
    """Ammeter currents from VBAT into each block, with a gate charge pulse at each transfer."""
    time = wave["time"]
    currents = {"time": time}
    for name, steady in STEADY.items():
        currents[name] = np.full_like(time, steady)
    # Trapezoids with corners on the sample grid, so the integral is exact
    height = GATE_CHARGE / (PULSE - pfm.STEP)
    for gate in run.gates:
        begin = np.ceil((gate + 5e-9) / pfm.STEP) * pfm.STEP
        corners = [begin, begin + pfm.STEP, begin + PULSE - pfm.STEP, begin + PULSE]
        currents["clkgen"] += np.interp(time, corners, [0.0, height, height, 0.0], left=0.0, right=0.0)
    return currents


def test_loaded_run():
    print("blocks: 1.5 pC of clock-generator charge on each transfer, at 3.0 V")
    run = pfm.PfmRun(pfm.regular(100, 60), stop=19e-6)
    wave = run.wave()
    found = dict(blocks_post.figures(wave, block_currents(run, wave)))
    assert found["gate_energy_pj"] == pytest.approx(GATE_CHARGE * pfm.VDD * 1e12, rel=1e-3)
    start, stop = run.window(pfm.PGOOD + converter_post.SETTLE, converter_post.CYCLE_SPAN)
    transfers = np.count_nonzero((run.gates >= start) & (run.gates < stop))
    expected = STEADY["clkgen"] + GATE_CHARGE * transfers / (stop - start)
    assert found["i_clkgen_ua"] == pytest.approx(expected * 1e6, rel=1e-3)
    assert found["i_bias_ua"] == pytest.approx(2.0, rel=1e-6)
    assert found["i_preamp_ua"] == pytest.approx(4.5, rel=1e-6)


def test_no_load_run():
    print("blocks: no transfer after PGOOD, steady currents only")
    run = pfm.PfmRun([], stop=14e-6, load=0.0)
    wave = run.wave()
    found = dict(blocks_post.figures(wave, block_currents(run, wave)))
    assert "gate_energy_pj" not in found
    assert found["i_blocks_ua"] == pytest.approx(sum(STEADY.values()) * 1e6, rel=1e-6)


def test_missing_blocks_file(tmp_path):
    print("blocks: a run folder without blocks.dat must fail")
    run = pfm.PfmRun(pfm.regular(100, 60), stop=19e-6)
    wave = run.wave()
    rows = np.column_stack([np.column_stack((wave["time"], wave[name])) for name in converter_post.NAMES])
    np.savetxt(tmp_path / "converter.dat", rows)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 5\n")
    sys.argv = ["blocks_post.py", str(tmp_path)]
    assert blocks_post.main() == 1
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(tmp_path / "blocks.dat", blocks_post.BLOCKS)
