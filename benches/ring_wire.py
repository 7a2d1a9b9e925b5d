#!/usr/bin/env python3
"""Step of the analog core at fixed trim codes with the ring node wiring moved, in ps per fF.

Runs outside signoff on the header and cells of a trim run's folder, so the corner is the one
that run had: python3 benches/ring_wire.py DIR/spec/trim/ss_cold
"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import trim  # noqa: E402

WIRE = re.compile(r"^\.param ring_wire = ([0-9.]+)f$", re.M)


def front_end(offset_ff):
    """The front end with its ring_wire moved by offset_ff, and the wiring it then carries."""
    text = (ngspice.ROOT / "spice" / "front_end.spice").read_text()
    found = WIRE.findall(text)
    if len(found) != 1:
        raise trim.MeasureError(f"front_end.spice sets ring_wire {len(found)} times")
    wire = float(found[0]) + offset_ff
    return WIRE.sub(f".param ring_wire = {wire:g}f", text), wire


def deck(run, code):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    core = trim.core_lines().replace(".param trim_code = 16", f".param trim_code = {code}")
    return f"""* analog core at one trim code
.include {run}/header.spice
.include {run}/cells.spice
.include {pdk}/{trim.STANDARD_CELLS}
.include {ngspice.ROOT}/spice/tdc_core.spice
.include front_end.spice
.include {ngspice.ROOT}/spice/inner_counter.spice

{core}
.control
set num_threads=1
save xcore.p0
tran {trim.TIME_STEP_PS}p {trim.STOP_NS}n
wrdata p0 v(xcore.p0)
.endc
.end
"""


def step(folder, vdd):
    times, values = trim.read_wave(folder / "p0")
    return trim.settled_step(trim.rising_edges(times, values, vdd / 2), trim.SETTLE_NS * 1e-9)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="folder of one trim run, with header.spice and cells.spice")
    parser.add_argument("--codes", type=int, nargs="+", default=[2, 16, 29])
    parser.add_argument("--offsets", type=float, nargs="+", default=[-2.0, 0.0, 2.0], help="fF")
    parser.add_argument("--out", type=Path, default=ngspice.ROOT / "build" / "ring_wire")
    options = parser.parse_args()

    run = options.run.resolve()
    header = (run / "header.spice").read_text()
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", header, re.M)[1])
    steps = {}
    try:
        for offset in options.offsets:
            text, wire = front_end(offset)
            for code in options.codes:
                folder = options.out / f"{run.name}_{code}_{wire:g}"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "front_end.spice").write_text(text)
                ngspice.run(deck(run, code), folder, "core")
                steps[code, wire] = step(folder, vdd) * 1e12
                print(f"code {code}, ring_wire {wire:g} fF: {steps[code, wire]:.2f} ps", flush=True)
    except (ngspice.SimulationError, trim.MeasureError, OSError, ValueError) as failure:
        print(f"ring_wire: {failure}", file=sys.stderr)
        return 1

    wires = sorted({wire for _, wire in steps})
    for code in options.codes:
        slope = (steps[code, wires[-1]] - steps[code, wires[0]]) / (wires[-1] - wires[0])
        print(f"code {code}: " + ", ".join(f"{steps[code, w]:.2f}" for w in wires)
              + f" ps at {', '.join(f'{w:g}' for w in wires)} fF, {slope:.2f} ps/fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
