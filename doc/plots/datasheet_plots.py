"""Datasheet curves from runs outside CI (make datasheet-plots). Writes the PNG files beside this script.

Usage: python3 doc/plots/datasheet_plots.py RUNS   (default build/plots)

RUNS holds the folders that `signoff sim ... --out` wrote: trim_CORNER (bench trim_sweep of
doc/plots/sweeps.toml) and model_tt (bench model).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
STEP_CODE = re.compile(r"^step_code_(\d+) = ([-\d.eE+]+)$", re.M)


def trim_steps(runs, corner):
    log = runs / f"trim_{corner}" / "spec" / "trim_sweep" / corner / "command.log"
    found = {int(code): float(step) for code, step in STEP_CODE.findall(log.read_text())}
    if sorted(found) != list(range(32)):
        raise ValueError(f"{log}: steps for codes {sorted(found)}")
    return [found[code] for code in range(32)]


def trim_plot(runs, path):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        axes.plot(range(32), trim_steps(runs, corner), marker=".", linewidth=0.9, label=corner)
    axes.axhspan(196, 212, color="0.85", label="196 to 212 ps")
    axes.set_ylim(150, 300)
    axes.set_xlabel("trim code")
    axes.set_ylabel("step (ps)")
    axes.set_title("Step against trim code, core as it converts (schematic)", fontsize=9)
    axes.legend(fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def linearity_plot(folder, path):
    hits = model.read_density(folder / "density.txt")
    first = model.zero_code(model.read_codes(folder / "sweep.txt")) + 1
    dnl, inl = model.linearity(hits, first=first)
    codes = range(first, first + len(dnl))
    figure, axes = plt.subplots(2, 1, figsize=(6.5, 4), sharex=True)
    axes[0].plot(codes, dnl, linewidth=0.5)
    axes[0].set_ylabel("DNL (step)")
    axes[1].plot(range(first, first + len(inl)), inl, linewidth=0.7)
    axes[1].set_ylabel("INL (step)")
    axes[1].set_xlabel("code")
    figure.suptitle(f"Code density of the model at tt, codes {first} to 2046, endpoint fit (no noise)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def transfer_plot(folder, path):
    rows = model.read_codes(folder / "sweep.txt")
    intervals, codes = [interval for interval, _ in rows], [code for _, code in rows]
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot([interval * 1e-3 for interval in intervals], codes, linewidth=0.8)
    axes.set_xlabel("interval (ns)")
    axes.set_ylabel("code")
    axes.set_title("Transfer of the model at tt, no noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def histogram_plot(folder, path):
    shots = model.read_shots(folder / "shots.txt")
    codes = [code for code, _, _ in shots]
    low, high = min(codes), max(codes)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.hist(codes, bins=range(low, high + 2), align="left", rwidth=0.85)
    axes.set_xlabel("code")
    axes.set_ylabel("shots")
    axes.set_title(f"{len(codes)} single shots at 400 ns, model at tt (noise estimate from .noise)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "plots"
    trim_plot(runs, HERE / "trim.png")
    folder = runs / "model_tt" / "spec" / "model" / "tt"
    linearity_plot(folder, HERE / "linearity.png")
    transfer_plot(folder, HERE / "transfer.png")
    histogram_plot(folder, HERE / "histogram.png")


if __name__ == "__main__":
    main()
