"""Start-up plot of one converter run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter_post  # noqa: E402
import waveform as wf  # noqa: E402


def plot(wave, title, target):
    time = wave["time"] * 1e6
    figure, (rail, flags) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=[3, 1])

    # Draw the rail against its 2 % band
    vref = float(wave["vref"][-1])
    rail.plot(time, wave["vout"], lw=0.8, label="VOUT")
    rail.axhspan(vref - 0.022, vref + 0.022, color="tab:green", alpha=0.15, label="VREF +/- 22 mV")
    rail.set_ylabel("V")
    rail.set_ylim(-0.05, 1.3)
    rail.legend(loc="lower right", fontsize=8)
    rail.set_title(title, fontsize=9)

    # Draw the control levels as fractions of their supplies
    vdd = float(wave["vbat"][-1])
    flags.plot(time, wave["en"] / vdd, lw=0.8, label="EN")
    flags.plot(time, wave["calv"] / vdd + 0.02, lw=0.8, label="CALV")
    flags.plot(time, wave["pgood"] / 1.1 + 0.04, lw=0.8, label="PGOOD")
    flags.set_ylabel("level")
    flags.set_xlabel("time (us)")
    flags.legend(loc="center right", fontsize=8, ncol=3)

    figure.tight_layout()
    figure.savefig(target, dpi=100)


def main():
    if len(sys.argv) != 3:
        print("usage: plot_startup.py CONVERTER.dat OUT.png")
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"plot_startup: reading {source}")
    try:
        wave = wf.read_wrdata(source, converter_post.NAMES)
    except wf.MeasureError as error:
        print(f"plot_startup: {error}")
        return 1
    title = f"bafsc start-up, preamplifier and latch extracted, {source.parent.name}"
    plot(wave, title, target)
    print(f"plot_startup: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
