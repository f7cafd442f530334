"""CPU figures read from an ngspice log."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_post  # noqa: E402


def test_last_figures_of_the_log(tmp_path):
    print("cpu post: two analyses, the last counts")
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 12\nTotal analysis time (seconds) = 1.5\n"
                   "Transient timepoints = 3400\nTotal analysis time (seconds) = 96.25\n")
    assert cpu_post.figures(log) == (96.25, 3400)


def test_deck_without_transient(tmp_path):
    print("cpu post: an ac and noise deck has no time points")
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 0.8\n")
    assert cpu_post.figures(log) == (0.8, None)


def test_missing_or_garbled_log_fails(tmp_path):
    print("cpu post: no log, and a log without the rusage line, must fail")
    with pytest.raises(cpu_post.LogError, match="no such file"):
        cpu_post.figures(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = \nNo. of Data Rows : 20\n")
    with pytest.raises(cpu_post.LogError, match="rusage time"):
        cpu_post.figures(tmp_path / "run.log")
    sys.argv = ["cpu_post.py", str(tmp_path)]
    assert cpu_post.main() == 1
