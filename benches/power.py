"""Power of the whole circuit while it converts, by block, and the logic's power from the same conversion."""

import os
import re
import sys
from pathlib import Path

import conversion
import logic_power
import ngspice
import readout

# A mid-range interval, about 980 codes
INTERVAL = 200e-9

# Blocks with a supply of their own, in the order they are printed
GROUPS = ("ring", "buffers_latches", "inner_counter", "bias", "front_end")

# Instances of tdc_core by their subcircuit. The ring core is split further and any other
# instance (bias core, DAC, line filters) is counted with the bias.
CORE_GROUPS = {"inner_counter": "inner_counter", "front_end": "front_end"}
CORE_DEFAULT = "bias"

# Pin names of a supply in our subcircuits and the kit's cells. Well taps (VPB) carry
# leakage only and go with the cell's supply.
SUPPLY_PIN = re.compile(r"(vdd|vpwr|vpb)", re.I)
SUPPLY = "vdd"

# The shares must add up to the one supply within this fraction.
SPLIT_TOLERANCE = 0.01

# A block may read this share of the total below zero before it counts as giving power back.
RETURN_TOLERANCE = 1e-3

# The ready edge in the dump and on the pin must agree within this (s).
READY_AGREEMENT = 1e-9


class SplitError(ValueError):
    pass


def supply_net(group):
    return f"supply_{group}"


def sense_source(group):
    return f"vsense_{group}"


# SPICE subcircuits
def logical_lines(text):
    """SPICE lines with their + continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SplitError("a continuation line opens the text")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt of a SPICE text. The first definition of a name wins."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SplitError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise SplitError(".ends without .subckt")
            name, ports, body = current
            found.setdefault(name, (ports, body))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise SplitError(f"subcircuit {current[0]} is not closed")
    return found


def instance(line):
    """(name, connections, cell, parameters) of an x line."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        raise SplitError(f"not an instance: {line}")
    parameters = [word for word in words[1:] if "=" in word]
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise SplitError(f"instance without a subcircuit: {line}")
    return words[0], nodes[:-1], nodes[-1], parameters


KIT_DEVICE = "sky130_fd_pr__"

# Nets of the ring in the extracted core, which is one flat subcircuit: the phases and the
# stages' own nets, named as in the schematic. A kit transistor with its drain or source on one
# of them belongs to the ring. The dummy stages' nets carry no schematic name, so their leakage
# counts with the buffers and latches.
RING_NET = re.compile(r"p[0-7]|xs\d+_\w+")


def supply_pins(cell, known):
    """Positions of the supply pins of a subcircuit."""
    if cell not in known:
        raise SplitError(f"no definition of {cell}")
    ports = known[cell][0]
    found = [index for index, port in enumerate(ports) if SUPPLY_PIN.fullmatch(port)]
    if not found:
        raise SplitError(f"{cell} has no supply pin")
    return found


def split_copy(name, copy, known, place):
    """A copy of subcircuit `name` called `copy`, with one port for each group's supply added
    behind its own ports. `place(cell)` gives, for an instance of `cell`, its group (its
    supply pins move to that group's supply), None (it stays as it is) or the pair
    (subcircuit, groups) of a split copy that takes those groups' supplies behind its pins.
    `place` also gets the instance's nodes, since a flat netlist holds kit transistors only."""
    if name not in known:
        raise SplitError(f"no definition of {name}")
    ports, body = known[name]
    if SUPPLY not in ports:
        raise SplitError(f"{name} has no {SUPPLY} port")
    lines = [f".subckt {copy} {' '.join(ports)} {' '.join(supply_net(group) for group in GROUPS)}"]
    moved = 0
    for line in body:
        if not line.lower().startswith("x"):
            lines.append(line)
            continue
        label, nodes, cell, parameters = instance(line)
        where = place(cell, nodes)
        if where is None:
            lines.append(line)
            continue
        if isinstance(where, tuple):
            cell, groups = where
            nodes = nodes + [supply_net(group) for group in groups]
        else:
            if where not in GROUPS:
                raise SplitError(f"unknown group {where}")
            nodes = list(nodes)
            if cell.startswith(KIT_DEVICE):
                # a kit transistor has no supply pin of its own: its nodes on the supply move
                nodes = [supply_net(where) if node == SUPPLY else node for node in nodes]
                moved += 1
                lines.append(" ".join([label, *nodes, cell, *parameters]))
                continue
            for index in supply_pins(cell, known):
                if index >= len(nodes):
                    raise SplitError(f"{label} has fewer pins than {cell}")
                if nodes[index] != SUPPLY:
                    raise SplitError(f"supply pin {index} of {label} is on {nodes[index]}, not {SUPPLY}")
                nodes[index] = supply_net(where)
        moved += 1
        lines.append(" ".join([label, *nodes, cell, *parameters]))
    if moved == 0:
        raise SplitError(f"no instance of {name} was moved to a group supply")
    lines.append(f".ends {copy}")
    return "\n".join(lines)


def split_hierarchy(known):
    """Copies of tailtimer, tdc_core and ring_core with each group's instances on its own supply.
    The leaf cells, the front end, the inner counter and the logic are used as they are."""
    def ring_place(cell, nodes):
        if cell == "delay_cell":
            return "ring"
        if cell.startswith(KIT_DEVICE) and any(RING_NET.fullmatch(node) for node in (nodes[0], nodes[2])):
            return "ring"
        return "buffers_latches"

    def core_place(cell, nodes):
        if cell == "ring_core":
            return ("ring_core_split", GROUPS)
        return CORE_GROUPS.get(cell, CORE_DEFAULT)

    def top_place(cell, nodes):
        return ("tdc_core_split", GROUPS) if cell == "tdc_core" else None

    return "\n\n".join([
        split_copy("ring_core", "ring_core_split", known, ring_place),
        split_copy("tdc_core", "tdc_core_split", known, core_place),
        split_copy("tailtimer", "tailtimer_split", known, top_place),
    ])


def sense_sources():
    return "\n".join(f"{sense_source(group)} vdd {supply_net(group)} dc 0" for group in GROUPS)


def definitions(folder):
    """Every subcircuit that the whole-circuit deck sees: the design, the netlisted cells and the kit's cells."""
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = [Path(os.environ["SIGNOFF_NETLIST"])]
    else:
        cells = [*sorted((ngspice.ROOT / "build" / "cells").glob("*.spice")), ngspice.ROOT / "spice" / "ring_core.spice"]
    known = {}
    for text in [ngspice.inline(ngspice.ROOT / "spice" / "tailtimer.spice", folder),
                 *(path.read_text() for path in cells), Path(conversion.STD_CELLS).read_text()]:
        for name, definition in subcircuits(text).items():
            known.setdefault(name, definition)
    return known


# Shares
def shares(table, start, end, vdd):
    """Mean power (W) of each group's supply and of the one supply over [start, end]."""
    found = {group: vdd * readout.average(table["time"], table[sense_source(group)], start, end) for group in GROUPS}
    total = -vdd * readout.average(table["time"], table["supply"], start, end)
    if total <= 0:
        raise readout.MeasureError("the supply delivers no power")
    # A block that stands still reads a few nW either way.
    for group, value in found.items():
        if value < -RETURN_TOLERANCE * total:
            raise readout.MeasureError(f"the {group} supply takes power back ({value * 1e3:.4f} mW)")
    return found, total


def split_error(found, total):
    """Relative difference of the shares' sum against the one supply."""
    if total <= 0:
        raise readout.MeasureError("no total to compare the shares with")
    return (sum(found.values()) - total) / total


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    one = conversion.schedule([INTERVAL])[0]
    folder = ngspice.run_folder("power")
    try:
        extra = split_hierarchy(definitions(folder)) + "\n\n" + sense_sources()
        top = " ".join(supply_net(group) for group in GROUPS) + " tailtimer_split"
        currents = [sense_source(group) for group in GROUPS]
        values, table = conversion.session("power", [one], vdd, extra=extra, top=top, currents=currents, vcd=True)
        code, expected, sample, _ = conversion.conversion_result(table, one, vdd, values["aperture"])
        step = conversion.ring_step(table, one, sample, vdd)
        found, total = shares(table, one.start + 2e-9, one.stop, vdd)
        error = split_error(found, total)
        if abs(error) > SPLIT_TOLERANCE:
            raise readout.MeasureError(f"the shares add up to {100 * error:+.2f}% of the one supply")

        # Logic from the dump of the same run, from arm to ready
        vcd = folder / "logic.vcd"
        if not vcd.is_file():
            raise logic_power.PowerError(f"the run wrote no {vcd}")
        dump = logic_power.Dump(vcd.read_text())
        ready = dump.first_rise(logic_power.SCOPE, "ready", one.stop)
        pin = [t for t in readout.crossings(table["time"], table["ready"], 0.5 * vdd) if t > one.stop]
        if not pin or abs(pin[0] - ready) > READY_AGREEMENT:
            raise readout.MeasureError("ready in the dump and on the pin disagree")
        logic = logic_power.run(vcd.read_text(), one.arm, ready, folder, process)

        # Frozen after the conversion, code held, for the datasheet
        frozen, frozen_total = shares(table, pin[0] + 2e-9, table["time"][-1], vdd)
    except (ngspice.SimulationError, readout.MeasureError, logic_power.PowerError, SplitError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {values['trim_code']:g}")
    print(f"ring_step_ps = {step * 1e12:.2f}")
    print(f"code_error_steps = {abs(code - expected)}")
    print(f"supply_ua = {total / vdd * 1e6:.3f}")
    for group in GROUPS:
        print(f"{group}_mw = {found[group] * 1e3:.4f}")
    print(f"split_error_pct = {100 * error:.3f}")
    print(f"transistor_mw = {total * 1e3:.4f}")
    print(f"logic_window_ns = {(ready - one.arm) * 1e9:.2f}")
    print(f"logic_mw = {logic['Total'] * 1e3:.4f}")
    print(f"logic_sequential_mw = {logic['Sequential'] * 1e3:.4f}")
    print(f"logic_combinational_mw = {logic['Combinational'] * 1e3:.4f}")
    print(f"power_mw = {(total + logic['Total']) * 1e3:.4f}")
    print(f"frozen_ring_mw = {frozen['ring'] * 1e3:.4f}")
    print(f"frozen_mw = {frozen_total * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
