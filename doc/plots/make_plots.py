"""Datasheet plots from the waveforms of a signoff run. Writes the PNG files beside this script.

Usage: python3 doc/plots/make_plots.py [RUN_FOLDER]   (default build/signoff/tailtimer)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import conversion  # noqa: E402
import readout  # noqa: E402

HERE = Path(__file__).resolve().parent


def table(folder):
    names = [*conversion.PHASES, conversion.SAMPLE, conversion.RUN, *conversion.CODE, "ready", "supply"]
    return readout.read_table(folder / "waves.txt", names)


def window(data, start, end):
    keep = [index for index, time in enumerate(data["time"]) if start <= time <= end]
    return {name: [values[index] for index in keep] for name, values in data.items()}


def phases(data, start, end, title, path):
    part = window(data, start, end)
    time = [t * 1e9 for t in part["time"]]
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for k, node in enumerate(conversion.PHASES):
        axes[0].plot(time, part[node], linewidth=0.9, label=f"P{k}")
    axes[0].set_ylabel("phase (V)")
    axes[0].legend(ncol=8, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, 1.18), frameon=False)
    axes[1].plot(time, part[conversion.RUN], label="run", linewidth=0.9)
    axes[1].plot(time, part[conversion.SAMPLE], label="latch clock", linewidth=0.9)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(fontsize=7, loc="center right", frameon=False)
    figure.suptitle(title, fontsize=9, y=0.995)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "tailtimer"
    convert = folder / "spec" / "convert" / "tt"
    data = table(convert)
    # convert runs a zero-interval conversion first, then the one at 37.3 ns
    one = conversion.schedule([0.0, 37.3e-9])[1]
    start, stop = one.start, one.stop
    phases(data, start - 0.3e-9, start + 3.5e-9, "Release at Start, typical (bench convert)", HERE / "release.png")
    phases(data, stop - 1e-9, stop + 2e-9, "Sample and freeze after Stop, typical (bench convert)", HERE / "freeze.png")


if __name__ == "__main__":
    main()
