#!/usr/bin/env python3
"""The logic alone in d_cosim, with the image of the corner's SDF."""

import re
import sys

import conversion
import ngspice

DECK = ngspice.ROOT / "benches" / "logic_smoke.sp"
MODEL = re.compile(r"^\.model logic_gates d_cosim .*?(?=^[^+])", re.M | re.S)


def deck(folder):
    """logic_smoke.sp with the kit header and the corner's image in place of its slow default."""
    title, body = ngspice.inline(DECK, folder).split("\n", 1)
    if len(MODEL.findall(body)) != 1:
        raise ngspice.SimulationError(f"{DECK} must define logic_gates exactly once")
    line = conversion.logic_model(folder) + "\n"
    return f"{title}\n{ngspice.header()}\n{MODEL.sub(lambda _: line, body)}"


def main():
    folder = ngspice.run_folder("logic_smoke")
    try:
        text = ngspice.run(deck(folder), folder, "logic_smoke")
    except (ngspice.SimulationError, OSError) as failure:
        print(f"logic_smoke: {failure}", file=sys.stderr)
        return 1
    figures = ngspice.figures(text)
    if "failures" not in figures or "ready_ns" not in figures:
        print("logic_smoke: the deck printed no failures or ready_ns", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
