"""Logic bench: the gate netlist with its SDF around the timed model, at the slow and fast corners."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = [ROOT / "benches/logic_tb.sv", ROOT / "model/tailtimer_model.sv"]
CAPTURE_STAGES = 8
LEAST_CONVERSIONS = 10000

# Slow SDF takes the late value of each triple, fast SDF the early one.
CORNERS = {"slow": "max", "fast": "min"}

# Delays that may differ between the simulation and the SDF sum: Icarus
# rounds each cell delay to 1 ps.
ROUNDING_PS = 1.0

CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "SUM", "COUT"}
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class BenchError(Exception):
    pass


# Names
# Icarus's SDF reader splits escaped instance names such as
# \conversion_control.stage[0].delay at their dots, so both the netlist and the
# SDF are copied with every escaped name made a plain identifier.
def plain(name):
    return re.sub(r"\W", "_", name)


def plain_netlist(text):
    words = set(re.findall(r"(?<!\\)\b[A-Za-z_]\w*", re.sub(r"\\\S+", " ", text)))
    renamed = {}
    for escaped in set(re.findall(r"\\(\S+)", text)):
        name = plain(escaped)
        if name in words or name in renamed.values():
            raise BenchError(f"escaped name {escaped} clashes with {name} when made plain")
        renamed[escaped] = name
    return re.sub(r"\\(\S+)", lambda match: renamed[match.group(1)], text)


# SDF as nested lists
def sdf_tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
        elif char in "()":
            tokens.append(char)
            position += 1
        elif char == '"':
            end = text.index('"', position + 1)
            tokens.append(text[position:end + 1])
            position = end + 1
        else:
            start = position
            while position < len(text) and not text[position].isspace() and text[position] not in "()":
                position += 2 if text[position] == "\\" else 1
            tokens.append(text[start:position])
    return tokens


def sdf_parse(text):
    stack = [[]]
    for token in sdf_tokens(text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) < 2:
                raise BenchError("unbalanced SDF")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or stack[0][0][:1] != ["DELAYFILE"]:
        raise BenchError("SDF is not one DELAYFILE")
    return stack[0][0]


def sdf_write(node):
    if isinstance(node, str):
        return node
    return "(" + " ".join(sdf_write(part) for part in node) + ")"


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def sdf_pin(path):
    """Instance and pin of an SDF port path, the instance None for a port of the design."""
    parts = re.split(r"(?<!\\)/", path)
    if len(parts) == 1:
        return None, unescape(path)
    if len(parts) != 2:
        raise BenchError(f"hierarchical SDF path {path}")
    return plain(unescape(parts[0])), parts[1]


def triple(value):
    """The numbers of an SDF value, [] for (), else [min, typ, max] with None where blank."""
    if not value:
        return []
    fields = value[0].split(":")
    if len(fields) == 1:
        fields = fields * 3
    if len(fields) != 3:
        raise BenchError(f"SDF value {value}")
    return [float(field) if field else None for field in fields]


def pick(value, selection):
    numbers = triple(value)
    if not numbers:
        return None
    chosen = numbers[2] if selection == "max" else numbers[0]
    if chosen is None:
        raise BenchError(f"SDF value {value} has no {selection}")
    return chosen


def add_wire(value, wire):
    numbers = triple(value)
    if not numbers:
        return value
    total = [None if number is None else number + extra for number, extra in zip(numbers, wire)]
    return [":".join("" if number is None else f"{number:.4f}" for number in total)]


def cells_of(delayfile):
    for entry in delayfile[1:]:
        if isinstance(entry, list) and entry[:1] == ["CELL"]:
            yield entry


def field(cell, key):
    for entry in cell[1:]:
        if isinstance(entry, list) and entry[:1] == [key]:
            return entry
    return None


def delay_entries(cell):
    delay = field(cell, "DELAY")
    if delay is None:
        return []
    entries = []
    for block in delay[1:]:
        if not isinstance(block, list) or block[:1] != ["ABSOLUTE"]:
            raise BenchError(f"SDF delay block {sdf_write(block)[:60]} is not ABSOLUTE")
        entries.extend(block[1:])
    return entries


def iopath_input(port):
    """The input pin of an IOPATH, (posedge CLK) gives CLK."""
    return port[1] if isinstance(port, list) else port


def prepare_sdf(text):
    """The SDF with plain instance names, every wire delay folded into the IOPATHs of
    the cell that it drives, and no timing checks. Returns the new text, the IOPATH
    table, the wire table and the wire delays that had no IOPATH to go into."""
    delayfile = sdf_parse(text)
    divider = field(delayfile, "DIVIDER")
    if divider is not None and divider[1:] != ["/"]:
        raise BenchError(f"SDF divider {divider[1:]} is not /")

    # Wire delays into cell pins, the larger of rise and fall
    wires = {}
    dropped = []
    for cell in cells_of(delayfile):
        kept = []
        for entry in delay_entries(cell):
            if entry[:1] != ["INTERCONNECT"]:
                continue
            _, load = sdf_pin(entry[2])
            instance, _ = sdf_pin(entry[2])
            values = [triple(value) for value in entry[3:] if isinstance(value, list)]
            values = [value for value in values if value]
            if not values:
                continue
            wire = [max((value[index] or 0.0) for value in values) for index in range(3)]
            if instance is None:
                dropped.append((entry[1], entry[2], max(wire)))
            elif (instance, load) in wires:
                raise BenchError(f"two wires into {entry[2]}")
            else:
                wires[(instance, load)] = wire

    iopaths = {}
    used = set()
    for cell in cells_of(delayfile):
        instance = field(cell, "INSTANCE")
        name = plain(unescape(instance[1])) if instance and len(instance) > 1 else None
        if instance and len(instance) > 1:
            instance[1] = name
        cell[:] = [entry for entry in cell if not (isinstance(entry, list) and entry[:1] == ["TIMINGCHECK"])]
        delay = field(cell, "DELAY")
        if delay is None:
            continue
        for block in delay[1:]:
            block[1:] = [entry for entry in block[1:] if entry[:1] != ["INTERCONNECT"]]
            for entry in block[1:]:
                if entry[:1] == ["COND"]:
                    raise BenchError(f"conditional SDF delay in {name}")
                if entry[:1] != ["IOPATH"]:
                    raise BenchError(f"SDF entry {entry[0]} in {name}")
                pin = iopath_input(entry[1])
                wire = wires.get((name, pin))
                values = [value for value in entry[3:]]
                if wire is not None:
                    used.add((name, pin))
                    entry[3:] = [add_wire(value, wire) for value in values]
                iopaths[(name, pin, entry[2])] = entry[3:]
        if not delay[1:] or all(len(block) == 1 for block in delay[1:]):
            cell.remove(delay)

    for key, wire in wires.items():
        if key not in used:
            dropped.append(("", "/".join(key), max(wire)))
    return sdf_write(delayfile) + "\n", iopaths, dropped


# Netlist
def netlist_cells(text):
    cells = [(kind, name, dict(PIN.findall(body))) for kind, name, body in CELL.findall(text)]
    if not cells:
        raise BenchError("no kit cells in the netlist")
    return cells


def drivers(cells):
    table = {}
    for kind, name, pins in cells:
        for pin, net in pins.items():
            if pin in OUTPUTS:
                table[net] = (kind, name, pin, pins)
    return table


def is_buffer(kind):
    return re.fullmatch(r"sky130_fd_sc_hd__(buf|clkbuf|dlygate\w*|dlymetal\w*|clkdlybuf\w*)_\d+", kind) is not None


def source_flop(table, net):
    while True:
        if net not in table:
            raise BenchError(f"nothing drives {net}")
        kind, name, pin, pins = table[net]
        if is_buffer(kind):
            net = pins["A"]
            continue
        if "CLK" not in pins or "D" not in pins:
            raise BenchError(f"{net} does not come from a flop but from {kind} {name}")
        return name, pins


def chain(text):
    """Hops (instance, input, output) from done to the clock of the code register,
    the code register's flops and the clock net."""
    cells = netlist_cells(text)
    table = drivers(cells)
    flops = [source_flop(table, f"code[{bit}]") for bit in range(11)]
    clocks = {pins["CLK"] for _, pins in flops}
    if len(clocks) != 1:
        raise BenchError("the code register has more than one clock net")

    hops = []
    net = clocks.pop()
    gates = 0
    while gates < CAPTURE_STAGES:
        if net not in table:
            raise BenchError(f"the chain breaks at {net}")
        kind, name, output, pins = table[net]
        if re.fullmatch(r"sky130_fd_sc_hd__and2b_\d+", kind):
            pin = "B"
            gates += 1
        elif is_buffer(kind):
            pin = "A"
        else:
            raise BenchError(f"{kind} {name} in the capture chain")
        hops.insert(0, (name, pin, output))
        net = pins[pin]
    return hops, [name for name, _ in flops]


def chain_sum(hops, iopaths, selection):
    """Rise delay of the chain in ns from the done input of its first gate."""
    total = 0.0
    for name, pin, output in hops:
        values = iopaths.get((name, pin, output))
        if values is None:
            raise BenchError(f"no IOPATH {pin} to {output} for {name} in the SDF")
        rise = pick(values[0], selection)
        if rise is None:
            raise BenchError(f"IOPATH {pin} to {output} of {name} has no rise delay")
        total += rise
    return total


def probes(hops, flops, prefix="logic_tb.model.logic_core"):
    first, pin, _ = hops[0]
    lines = [
        f"`define CHAIN_START {prefix}.{first}.{pin}",
        f"`define CAPTURE {prefix}.{flops[0]}.CLK",
        "`define CODE_INPUTS {" + ", ".join(f"{prefix}.{name}.D" for name in flops) + "}",
    ]
    return "\n".join(lines) + "\n"


# Output of the testbench
def parse_output(text):
    """Figures and failure lines of one run. Anything else is an error."""
    figures = {}
    failed = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("FAIL conversion "):
            failed.append(line)
            continue
        match = FIGURE.match(line)
        if match is None:
            raise BenchError(f"unparsed line: {line}")
        if match.group(1) in figures:
            raise BenchError(f"{match.group(1)} printed twice")
        figures[match.group(1)] = float(match.group(2))
    for name in ("conversions", "failures", "capture_delay_ns", "capture_margin_ns"):
        if name not in figures:
            raise BenchError(f"no {name} in the output")
    if figures["failures"] != len(failed):
        raise BenchError(f"failures = {figures['failures']:g} but {len(failed)} failure lines")
    return figures, failed


def run(command, where):
    result = subprocess.run(command, cwd=where, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:3]))} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result


def bench(netlist, sdfs, params, folder, part):
    folder.mkdir(parents=True, exist_ok=True)
    for path in [netlist, params, *sdfs.values()]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    text = plain_netlist(netlist.read_text())
    (folder / "netlist.v").write_text(text)
    hops, flops = chain(text)
    (folder / "probes.svh").write_text(probes(hops, flops))

    figures = {}
    for corner, sdf in sdfs.items():
        selection = CORNERS[corner]
        prepared, iopaths, dropped = prepare_sdf(sdf.read_text())
        (folder / f"{corner}.sdf").write_text(prepared)
        expected = chain_sum(hops, iopaths, selection)

        image = folder / f"logic_{corner}.vvp"
        run(["iverilog", "-g2012", "-gspecify", f"-T{selection}", "-DUNIT_DELAY=",
             "-DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_V", "-I", str(folder), "-o", str(image),
             *map(str, SOURCES), str(folder / "netlist.v"),
             str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v")], ROOT)
        result = run(["vvp", "-n", str(image), f"+params={params}", f"+sdf={folder / f'{corner}.sdf'}",
                      f"+part={part[corner]}"], folder)
        (folder / f"logic_{corner}.log").write_text(result.stdout + result.stderr)
        if result.stderr.strip():
            raise BenchError(f"vvp wrote to stderr: {result.stderr.strip()[:500]}")
        found, failed = parse_output(result.stdout)
        for line in failed[:20]:
            print(f"{corner}: {line}")

        # The chain delay in the simulation must be the SDF's.
        for name in ("capture_delay_ns", "capture_delay_least_ns"):
            if abs(found[name] - expected) * 1000 > ROUNDING_PS * (len(hops) + 1):
                raise BenchError(f"{corner}: {name} {found[name]:.4f} in the simulation, {expected:.4f} in the SDF")
        found["capture_delay_sdf_ns"] = expected
        found["sdf_unused_wire_ps"] = 1000 * max([delay for _, _, delay in dropped], default=0.0)
        for name, value in found.items():
            figures[f"{name}_{corner}"] = value

    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/flow/tailtimer_logic.v")
    parser.add_argument("--sdf-slow", type=Path, default=ROOT / "build/flow/tailtimer_logic_slow.sdf")
    parser.add_argument("--sdf-fast", type=Path, default=ROOT / "build/flow/tailtimer_logic_fast.sdf")
    parser.add_argument("--params", type=Path, default=ROOT / "tests/cases/logic/bench.params")
    parser.add_argument("--fast-part", choices=["all", "short"], default="all")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set")
        return 1

    try:
        figures = bench(arguments.netlist.resolve(), {"slow": arguments.sdf_slow.resolve(), "fast": arguments.sdf_fast.resolve()},
                        arguments.params.resolve(), Path(folder).resolve(), {"slow": "all", "fast": arguments.fast_part})
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}")
        return 1

    failures = int(figures["failures_slow"] + figures["failures_fast"])
    conversions = int(figures["conversions_slow"])
    print(f"failures = {failures}")
    print(f"conversions = {conversions}")
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:g}")
    if conversions < LEAST_CONVERSIONS:
        print(f"logic: {conversions} conversions, fewer than {LEAST_CONVERSIONS}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
