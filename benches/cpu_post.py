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


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        seconds, points = figures(folder / "run.log")
    except LogError as error:
        print(f"cpu_post: {error}")
        return 1
    print(f"cpu_s = {seconds:.6g}")
    if points is not None:
        print(f"tran_points = {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
