"""Reset bench: outputs of the gate netlist that are unknown or floating after arm, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCH = ROOT / "benches/reset_tb.sv"
FIGURE = re.compile(r"^(outputs_checked|unknown_outputs) = (\d+)$")
UNKNOWN_LINE = re.compile(r"^unknown output bit \d+ of .*: [xz]$")


class BenchError(Exception):
    pass


def output_bits(text, module="tailtimer_logic"):
    """Number of output bits of a module in a gate netlist."""
    match = re.search(rf"^\s*module\s+{module}\b(.*?)^\s*endmodule", text, re.M | re.S)
    if match is None:
        raise BenchError(f"no module {module} in the netlist")
    bits = 0
    for high, low, names in re.findall(r"^\s*output\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?([^;]+);", match.group(1), re.M):
        width = abs(int(high) - int(low)) + 1 if high else 1
        bits += width * len([name for name in names.split(",") if name.strip()])
    if bits == 0:
        raise BenchError(f"module {module} has no outputs")
    return bits


def parse_output(text):
    figures = {}
    for line in text.splitlines():
        if not line.strip() or UNKNOWN_LINE.match(line):
            continue
        match = FIGURE.match(line)
        if match is None:
            raise BenchError(f"unparsed line: {line}")
        if match.group(1) in figures:
            raise BenchError(f"{match.group(1)} printed twice")
        figures[match.group(1)] = int(match.group(2))
    for name in ("outputs_checked", "unknown_outputs"):
        if name not in figures:
            raise BenchError(f"no {name} in the output")
    listed = sum(1 for line in text.splitlines() if UNKNOWN_LINE.match(line))
    if listed != figures["unknown_outputs"]:
        raise BenchError(f"unknown_outputs = {figures['unknown_outputs']} but {listed} bits listed")
    return figures


def bench(netlist, folder):
    if not netlist.is_file():
        raise BenchError(f"missing {netlist}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image), str(BENCH), str(netlist),
               str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v")]
    for step in (command, ["vvp", "-n", str(image)]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"{step[0]} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.stderr.strip():
        raise BenchError(f"vvp wrote to stderr: {result.stderr.strip()[:500]}")

    figures = parse_output(result.stdout)
    expected = output_bits(netlist.read_text())
    if figures["outputs_checked"] != expected:
        raise BenchError(f"the testbench checks {figures['outputs_checked']} output bits, the netlist has {expected}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/flow/tailtimer_logic.v")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("reset: SIGNOFF_DIR is not set")
        return 1
    try:
        figures = bench(arguments.netlist.resolve(), Path(folder).resolve())
    except (BenchError, OSError) as error:
        print(f"reset: {error}")
        return 1

    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"outputs_checked = {figures['outputs_checked']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
