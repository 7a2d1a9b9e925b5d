#!/usr/bin/env python3
"""Step of the converting core at every trim code, for the datasheet curve (outside CI)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import ngspice  # noqa: E402
import trim  # noqa: E402

STOP_NS = 30
SETTLE_NS = 14


def deck(header):
    control = ["set num_threads=1", "save xcore.p0", "let code = 0"]
    control += [
        f"while code < {trim.CODES}",
        "  alterparam trim_code = $&code",
        "  reset",
        f"  tran {trim.TIME_STEP_PS}p {STOP_NS}n",
        "  let vhalf = 0.5*v(vdd)[0]",
        "  let t1 = -1",
        "  let tn = -1",
        "  let t2 = -1",
        f"  meas tran t1 when v(xcore.p0)=$&vhalf rise=1 td={SETTLE_NS}n",
        f"  meas tran t2 when v(xcore.p0)=$&vhalf rise=2 td={SETTLE_NS}n",
        "  meas tran tn when v(xcore.p0)=$&vhalf rise=last",
        "  let step = 0",
        "  if t1 > 0 and t2 > t1 and tn > t2",
        "    let periods = floor((tn - t1)/(t2 - t1) + 0.5)",
        "    let step = 1e12*(tn - t1)/periods/8",
        "  end",
        "  echo \"step_code_$&code = $&step\"",
        "  let code = code + 1",
        "end",
    ]
    return trim.core_deck(header, "step at every trim code, core in its converting state", control)


def main():
    folder = ngspice.run_folder("trim_sweep")
    try:
        text = ngspice.run(deck(ngspice.header()), folder, "trim_sweep")
    except ngspice.SimulationError as failure:
        print(f"trim_sweep: {failure}", file=sys.stderr)
        return 1
    steps = ngspice.figures(text)
    missing = [code for code in range(trim.CODES) if f"step_code_{code}" not in steps]
    if missing:
        print(f"trim_sweep: no step printed for codes {missing}", file=sys.stderr)
        return 1
    for code in range(trim.CODES):
        print(f"step_code_{code} = {steps[f'step_code_{code}']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
