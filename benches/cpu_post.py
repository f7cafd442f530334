"""CPU time of one deck, read from its ngspice log."""

import os
import re
import sys
from pathlib import Path

TOTAL = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)")
POINTS = re.compile(r"^Transient timepoints = *([0-9]+)")


class LogError(Exception):
    """A log that does not hold the figures."""


def figures(log):
    """The analysis CPU seconds and, for a transient deck, its last time-point count."""
    path = Path(log)
    if not path.is_file():
        raise LogError(f"{path}: no such file")
    seconds = points = None
    for line in path.read_text(errors="replace").splitlines():
        found = TOTAL.match(line)
        if found:
            seconds = float(found.group(1))
        found = POINTS.match(line)
        if found:
            points = int(found.group(1))
    if seconds is None:
        raise LogError(f"{path}: no 'Total analysis time' line (the deck must end with 'rusage time')")
    return seconds, points


def report(tool, folder, measure, errors=()):
    """Print measure()'s figures and the deck's CPU figures, one 'name = value' a line.

    measure returns a list of (name, value). When it raises one of errors, or the log
    lacks the CPU line, the reason is printed and the result is 1.
    """
    try:
        found = list(measure())
        seconds, points = figures(Path(folder) / "run.log")
    except (LogError, *errors) as error:
        print(f"{tool}: {error}")
        return 1
    found.append(("cpu_s", seconds))
    if points is not None:
        found.append(("tran_points", points))
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    return report("cpu_post", folder, list)


if __name__ == "__main__":
    sys.exit(main())
