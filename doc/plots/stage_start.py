#!/usr/bin/env python3
"""Starved rails and first-round edges of the ring after release, at one code, from a trim run's folder.

/usr/bin/python3 doc/plots/stage_start.py DIR/spec/trim/tt 10 doc/plots/stage_start.png
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import ngspice  # noqa: E402
import trim  # noqa: E402

STOP_NS = 24
SETTLE_NS = 12
RAILS = ("psp", "nsp", "psn", "nsn")
STAGE = "xcore.xring.xs2"
WINDOW = 2.4e-9


def deck(run, code):
    phases = " ".join(f"v(xcore.p{k})" for k in range(trim.PHASES))
    rails = " ".join(f"v({STAGE}.{rail})" for rail in RAILS)
    control = ["set num_threads=1",
               f"save {' '.join(f'xcore.p{k}' for k in range(trim.PHASES))} xcore.run "
               f"{' '.join(f'{STAGE}.{rail}' for rail in RAILS)}",
               f"tran 5p {STOP_NS}n",
               f"wrdata phases {phases} v(xcore.run)",
               f"wrdata rails {rails}"]
    header = f".include {run}/header.spice\n.include {run}/cells.spice"
    return trim.core_deck(header, "ring start at one trim code", control, code=code)


def at(times, values, when):
    for k in range(1, len(times)):
        if times[k] >= when:
            share = (when - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def main():
    run, code, out = Path(sys.argv[1]).resolve(), int(sys.argv[2]), Path(sys.argv[3])
    vdd = float(next(line for line in (run / "header.spice").read_text().splitlines()
                     if line.startswith(".param vdd=")).split("=")[1])
    folder = ROOT / "build" / "stage_start"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.run(deck(run, code), folder, "start")
    times, columns = trim.read_columns(folder / "phases", trim.PHASES + 1)
    phases, run_line = columns[:trim.PHASES], columns[trim.PHASES]
    rail_times, rails = trim.read_columns(folder / "rails", len(RAILS))

    release = trim.release_time(times, run_line, vdd / 2)
    edges = trim.rising_edges(times, phases[0], vdd / 2)
    step = trim.settled_step(edges, SETTLE_NS * 1e-9)
    events = trim.step_events(times, phases, release)
    first = events[:trim.FIRST_ROUND]
    print(f"step {step * 1e12:.1f} ps, start delay {trim.start_delay(edges, release, SETTLE_NS * 1e-9) * 1e12:.1f} ps")
    print("first round: " + ", ".join(f"{(b - a) / step:.3f}" for a, b in zip(first, first[1:])))

    # the late window starts at the settled event with the same place in the round as the first one
    late = next(e for index, e in enumerate(events) if e > SETTLE_NS * 1e-9 and index % trim.PHASES == 0)
    starts = (release - 0.2e-9, late - (first[0] - release) - 0.2e-9)
    for name, values in zip(RAILS, rails):
        frozen = at(rail_times, values, release - 0.1e-9)
        window = [v for t, v in zip(rail_times, values) if starts[1] <= t <= starts[1] + WINDOW]
        print(f"{name}: frozen {frozen:.3f} V, running {min(window):.3f} to {max(window):.3f} V")

    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex=True, sharey="row")
    for column, start in enumerate(starts):
        chosen = [k for k, t in enumerate(times) if start <= t <= start + WINDOW]
        moments = [(times[k] - start) * 1e9 for k in chosen]
        for index in (1, 5, 2, 6):
            axes[0][column].plot(moments, [phases[index][k] for k in chosen], label=f"P{index}")
        chosen = [k for k, t in enumerate(rail_times) if start <= t <= start + WINDOW]
        moments = [(rail_times[k] - start) * 1e9 for k in chosen]
        for name, values in zip(RAILS, rails):
            axes[1][column].plot(moments, [values[k] for k in chosen], label=name)
        axes[1][column].set_xlabel("ns")
    axes[0][0].set_title("after release")
    axes[0][1].set_title("settled, same place in the round")
    axes[0][0].set_ylabel("phase (V)")
    axes[1][0].set_ylabel("stage 2 rails (V)")
    axes[0][1].legend(fontsize=7, ncol=2)
    axes[1][1].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
