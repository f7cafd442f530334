"""Model records too long for CI: sweeps of cell voltage and load, and the worst calibration residual."""

import csv
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import regulation  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CELLS = [2.6, 2.8, 3.0, 3.2]
SWEEP_CELLS = [round(2.6 + 0.05 * step, 2) for step in range(13)]
LOADS = [2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6]
LOAD = 200e-6
OWN_CELL = {"tt": 3.0, "ss_cold": 2.6, "ff_hot": 3.2}


def block_runs():
    """At one corner, under the sign-off: packet runs at each cell voltage and the trip points a search meets."""
    place = blocks.Place()
    record, cpu = {"corner": place.corner_name, "vref": place.corner["vref"], "packets": {}, "trips": {}}, 0.0

    # Measure the packets at each cell voltage
    for cell in CELLS:
        sub = place.folder / f"packet_{cell:.1f}".replace(".", "v")
        sub.mkdir(exist_ok=True)
        found, seconds = blocks.packet_run(place, sub, cell)
        cpu += seconds
        record["packets"][f"{cell:.2f}"] = {
            state: {"charge": found[state].charge, "slope": found[state].slope, "rail": found[state].rail}
            for state in ("series", "parallel")} | {"delay": found["delay"], "peak_current": found["peak_current"]}
        print(f"series_pc_{cell * 10:.0f} = {found['series'].charge * 1e12:.6g}")

    # Find the code that a search without noise ends on: the highest whose trip point lies above VREF
    def trip(code):
        nonlocal cpu
        if code not in record["trips"]:
            record["trips"][code], seconds = blocks.trip_run(place, code)
            cpu += seconds
        return record["trips"][code]

    code = 16
    step = 1 if trip(code) > 0 else -1
    while 0 <= code + step <= 31 and (trip(code + step) > 0) == (step > 0):
        code += step
    record["code"] = code if trip(code) > 0 else max(code - 1, 0)
    record["trip"] = trip(record["code"])
    (place.folder / "record.json").write_text(json.dumps(record, indent=1))
    print(f"code = {record['code']}")
    print(f"trip_mv = {record['trip'] * 1e3:.6g}")
    print(f"cpu_s = {cpu:.6g}")
    return 0


def parameters_at(record, cell, trip):
    """Model parameters at a cell voltage, taken between the two nearest packet runs."""
    cells = sorted(float(key) for key in record["packets"])
    if not cells[0] - 1e-9 <= cell <= cells[-1] + 1e-9:
        raise regulation.ModelError(f"{cell} V lies outside the packet runs ({cells[0]} to {cells[-1]} V)")
    upper = min(max(int(np.searchsorted(cells, cell)), 1), len(cells) - 1)
    low, high = record["packets"][f"{cells[upper - 1]:.2f}"], record["packets"][f"{cells[upper]:.2f}"]
    share = (cell - cells[upper - 1]) / (cells[upper] - cells[upper - 1])

    def blend(first, second):
        return first + share * (second - first)

    packets = {state: regulation.Packet(charge=blend(low[state]["charge"], high[state]["charge"]),
                                        slope=blend(low[state]["slope"], high[state]["slope"]),
                                        rail=low[state]["rail"]) for state in ("series", "parallel")}
    return regulation.Parameters(series=packets["series"], parallel=packets["parallel"],
                                 delay=blend(low["delay"], high["delay"]),
                                 peak_current=max(low["peak_current"], high["peak_current"]), trip=trip,
                                 vref=record["vref"])


def residuals(folder, corner):
    """The signed residual offsets (V) of the calibration bench's seeded runs at one corner."""
    found = {}
    for run in sorted(Path(folder).glob(f"{corner}_sample_*")):
        log = run / "run.log"
        if not log.is_file():
            raise blocks.BlockRunError(f"{log}: no such file")
        found[int(run.name.rsplit("_", 1)[1])] = blocks.printed(log.read_text(errors="replace"), "residual_mv") * 1e-3
    if len(found) != 10:
        raise blocks.BlockRunError(f"{folder}: {len(found)} seeded calibration runs at {corner}, expected 10")
    return found


def write(build, sweep_path, report_path, run):
    """Run the model on the block runs of every corner and write the sweep and the residual record."""
    build = Path(build)
    rows, worst_rows = [], []
    for corner in CORNERS:
        path = build / "blocks" / "spec" / "model_record" / corner / "record.json"
        if not path.is_file():
            raise blocks.BlockRunError(f"{path}: no such file")
        record = json.loads(path.read_text())
        print(f"records: {corner}: code {record['code']}, trip {record['trip'] * 1e3:+.3f} mV")

        # Sweep cell voltage at 200 uA and load at the corner's own cell voltage
        points = [(cell, LOAD) for cell in SWEEP_CELLS] + [(OWN_CELL[corner], load) for load in LOADS if load != LOAD]
        for cell, load in points:
            found = regulation.regulation(parameters_at(record, cell, record["trip"]), load)
            rows.append([corner, f"{cell:.2f}", f"{load * 1e6:g}", f"{found['rail_err'] * 1e3:.3f}",
                         f"{found['ripple'] * 1e3:.3f}"])

        # Take the worst residual of the 10 seeds
        seeds = residuals(build / "calibration" / "spec" / "calibration", corner)
        seed = max(seeds, key=lambda key: (abs(seeds[key]), key))
        for cell in (2.6, 3.2):
            worst = regulation.regulation(parameters_at(record, cell, seeds[seed]), LOAD)
            nominal = regulation.regulation(parameters_at(record, cell, record["trip"]), LOAD)
            every = {key: regulation.regulation(parameters_at(record, cell, value), LOAD)["rail_err"]
                     for key, value in seeds.items()}
            largest = max(every, key=lambda key: (abs(every[key]), key))
            worst_rows.append((corner, cell, seed, seeds[seed], worst["rail_err"], nominal["rail_err"], record["trip"],
                               largest, every[largest]))
        print(f"records: {corner}: worst residual {seeds[seed] * 1e3:+.3f} mV at seed {seed}")

    with open(sweep_path, "w", newline="") as out:
        out.write(f"# Generated by make model-records (model/records.py), {run}, from the model. Do not edit.\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(["corner", "vbat_v", "iload_ua", "rail_err_mv", "ripple_mv"])
        writer.writerows(rows)
    print(f"records: wrote {sweep_path} ({len(rows)} points)")
    Path(report_path).write_text(report(worst_rows, rows, run))
    print(f"records: wrote {report_path}")
    return 0


def report(worst_rows, rows, run):
    lines = [
        "Model records",
        "=============",
        "",
        f"Generated by ``make model-records`` (model/records.py), {run}, from block runs",
        "of the schematic switch cell, clock generator and bias with the extracted",
        "preamplifier and latch, and from the calibration bench's 10 seeds at each corner.",
        "Every figure below comes from the model. Do not edit.",
        "",
        "Rail error with the worst calibration residual",
        "----------------------------------------------",
        "",
        "The model takes the signed residual of the seed with the largest residual at",
        "each corner as its trip point. A seed need not draw the same mismatch in the",
        "calibration bench as in the whole converter, whose netlist is larger, so this",
        "is the worst residual that the search leaves, not the converter's own seed. The",
        "rail error depends on the residual's sign as well, so the largest rail error over",
        "all 10 residuals is given beside it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Cell",
        "     - Seed",
        "     - Residual",
        "     - Rail error, worst residual",
        "     - Largest rail error of the 10 seeds",
        "     - Rail error, nominal code",
        "     - Limit",
    ]
    for corner, cell, seed, residual, worst, nominal, trip, largest, largest_error in worst_rows:
        lines += [f"   * - {corner}", f"     - {cell:.1f} V", f"     - {seed}", f"     - {residual * 1e3:+.3f} mV",
                  f"     - {worst * 1e3:+.2f} mV", f"     - {largest_error * 1e3:+.2f} mV (seed {largest})",
                  f"     - {nominal * 1e3:+.2f} mV (trip {trip * 1e3:+.3f} mV)", "     - 20 mV"]
    lines += ["", "Sweeps", "------", "",
              "doc/model_sweep.csv holds the rail error and ripple against cell voltage",
              "(2.6 to 3.2 V at 200 uA) and against load (2 to 200 uA at each corner's own cell",
              "voltage), with the trip point of the code that a search without noise ends on.",
              "Cell voltages between the packet runs at 2.6, 2.8, 3.0 and 3.2 V take their",
              "packets and delay by linear interpolation.", ""]
    worst_error = max(rows, key=lambda row: abs(float(row[3])))
    worst_ripple = max(rows, key=lambda row: float(row[4]))
    lines += [f"The largest rail error of the sweeps is {float(worst_error[3]):+.2f} mV ({worst_error[0]}, "
              f"{worst_error[1]} V, {worst_error[2]} uA) and the largest ripple {float(worst_ripple[4]):.2f} mV "
              f"({worst_ripple[0]}, {worst_ripple[1]} V, {worst_ripple[2]} uA).", ""]
    return "\n".join(lines)


def main():
    command = sys.argv[1:2]
    try:
        if command == ["blocks"]:
            return block_runs()
        if command == ["write"] and len(sys.argv) == 6:
            return write(*sys.argv[2:6])
    except (blocks.BlockRunError, regulation.ModelError, KeyError, ValueError) as error:
        print(f"records: {error}")
        return 1
    print("usage: records.py blocks | records.py write BUILD SWEEP.csv REPORT.rst RUN")
    return 2


if __name__ == "__main__":
    sys.exit(main())
