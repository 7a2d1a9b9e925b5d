#!/usr/bin/env python3
"""Writes the corner_*.log fixtures of tests/test_flow.py (run from the project root)."""

import sys
from pathlib import Path

sys.path.insert(0, "benches")
import flow  # noqa: E402

HERE = Path(__file__).resolve().parent
RULE = "-------------------------------------------------------------"


def path(group, lines, slack):
    status = "MET" if slack >= 0 else "VIOLATED"
    return "\n".join([
        "Startpoint: start (rising edge-triggered flip-flop clocked by stop)",
        "Endpoint: end",
        f"Path Group: {group}",
        "Path Type: max",
        "",
        "    Delay      Time   Description",
        RULE,
        *lines,
        RULE,
        f"{slack:17.4f}   slack ({status})",
        "",
    ])


def corner(slacks, setup, hold, arrival, missing=None):
    text = [f"# written by {Path(__file__).name}", "@@ check_setup",
            "@@ setup", f"worst slack max {setup:.4f}", "@@ hold", f"worst slack min {hold:.4f}"]
    for name, _, expected in flow.FAMILIES:
        text.append(f"@@ {name}")
        if name == missing:
            text.append("No paths found.")
            continue
        group = "wrap" if name.startswith("outer_counter") else "stop"
        lines = [f"  12.5440   12.5440   {needle}" for needle in expected if not needle.startswith("Path Group")]
        text.append(path(group, lines, slacks[name]))
    text += [
        "@@ ready",
        path("host", [
            "  12.2440   12.2440   clock stop (rise edge)",
            "  14.3130   26.5570   clock network delay (propagated)",
            "   0.9500   27.5070 ^ conversion_control.ready$_DFF_PP0_/Q (sky130_fd_sc_hd__dfrtp_1)",
            f"   {arrival - 27.507:.4f}   {arrival:.4f} ^ ready (out)",
            f"{arrival:17.4f}   data arrival time",
            "",
            "  32.2440   32.2440   clock host (rise edge)",
            "            32.2440   data required time",
        ], 32.244 - arrival),
        "@@ end",
    ]
    return "\n".join(text) + "\n"


def main():
    names = [family[0] for family in flow.FAMILIES]
    slow = {name: 2.0 + 0.5 * index for index, name in enumerate(names)}
    slow.update(valid_to_ready=1.0736, outer_counter_hold=0.6586)
    fast = dict(slow, valid_to_ready=-0.25, outer_counter_hold=0.2116)

    (HERE / "corner_slow.log").write_text(corner(slow, 1.0736, 0.6586, 28.1472))
    (HERE / "corner_fast.log").write_text(corner(fast, -0.25, 0.2116, 17.6942))
    (HERE / "corner_unconstrained.log").write_text(
        corner(slow, 1.0736, 0.6586, 28.1472, missing="code_before_ready"))
    (HERE / "corner_garbled.log").write_text(
        corner(slow, 1.0736, 0.6586, 28.1472).replace("worst slack max 1.0736", "worst slack max INF"))


if __name__ == "__main__":
    main()
