"""Power of the routed logic with the switching of one simulated conversion (OpenSTA, read_vcd)."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import flow
import logic

ROOT = Path(__file__).resolve().parent.parent
LIBERTY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
NETLIST = ROOT / "build/rtl/tailtimer_routed.v"
FLOW_NETLIST = ROOT / "build/flow/tailtimer_logic.v"
SPEF = ROOT / "build/flow/tailtimer_logic.spef"

# Liberty corner nearest each process corner's own supply and temperature
LIBERTY = {"tt": "tt_025C_1v80", "sf": "tt_025C_1v80", "fs": "tt_025C_1v80", "ss": "ss_n40C_1v60", "ff": "ff_100C_1v95"}

# The d_cosim wrapper dumps its instance logic_core.
SCOPE = ("tailtimer_cosim", "logic_core")

# At most this share of the gate pins may go without an activity from the dump.
UNANNOTATED_SHARE = 0.02

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


class PowerError(Exception):
    pass


# Parasitics
def plain_spef(text, netlist):
    """The SPEF with every name that the flow's netlist escapes made the plain identifier
    of the Icarus netlist. OpenROAD escapes some of those names in the SPEF and not others
    (q[7]_regs), so each name is looked up in the netlist's own set."""
    if not text.startswith("*SPEF"):
        raise PowerError("not a SPEF file")
    divider = re.search(r"^\*DIVIDER\s+(\S)", text, re.M)
    delimiter = re.search(r"^\*DELIMITER\s+(\S)", text, re.M)
    if not divider or not delimiter or divider.group(1) != "/" or delimiter.group(1) != ":":
        raise PowerError("SPEF divider or delimiter is not / and :")
    escaped = set(re.findall(r"\\(\S+)", netlist))
    if not escaped:
        raise PowerError("the netlist has no escaped names")

    def rename(match):
        token = match.group(0)
        if token.startswith("*"):
            return token
        parts = re.split(r"(?<!\\):", token, maxsplit=1)
        name = re.sub(r"\\(.)", r"\1", parts[0])
        if name not in escaped:
            return token
        return ":".join([logic.plain(name), *parts[1:]])

    return re.sub(r"\S+", rename, text)


# Value change dump
class Dump:
    """A VCD split into its header, its variables and its time-ordered changes."""

    def __init__(self, text):
        head, marker, body = text.partition("$enddefinitions")
        if not marker:
            raise PowerError("the VCD has no $enddefinitions")
        self.header = head + "$enddefinitions $end\n"
        closing = re.match(r"\s*\$end", body)
        if not closing:
            raise PowerError("$enddefinitions is not closed")
        body = body[closing.end():]

        unit = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", head)
        if not unit:
            raise PowerError("the VCD has no timescale")
        scale = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
        self.unit = int(unit.group(1)) * scale[unit.group(2)]

        self.variables = {}
        self.widths = {}
        scope = []
        for word in re.finditer(r"\$scope\s+\w+\s+(\S+)\s+\$end|\$upscope\s+\$end|"
                                r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", head):
            if word.group(0).startswith("$scope"):
                scope.append(word.group(1))
            elif word.group(0).startswith("$upscope"):
                if not scope:
                    raise PowerError("unbalanced $upscope in the VCD")
                scope.pop()
            else:
                width, code, name = int(word.group(2)), word.group(3), word.group(4)
                self.variables[(tuple(scope), name)] = code
                self.widths[code] = width
        if not self.variables:
            raise PowerError("the VCD declares no variables")

        self.changes = []
        time = None
        tokens = iter(body.split())
        for token in tokens:
            if token.startswith("#"):
                value = int(token[1:])
                if time is not None and value < time:
                    raise PowerError(f"VCD time goes back at #{value}")
                time = value
            elif token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
                continue
            elif token == "$comment":
                for token in tokens:
                    if token == "$end":
                        break
            elif token[0] in "bBrR":
                code = next(tokens, None)
                self._change(time, code, token)
            elif token[0] in "01xXzZ":
                self._change(time, token[1:], token[0])
            else:
                raise PowerError(f"unparsed VCD token {token!r}")
        if time is None:
            raise PowerError("the VCD has no time stamp")
        self.end = time

    def _change(self, time, code, value):
        if time is None:
            raise PowerError("a VCD value change comes before the first time stamp")
        if code not in self.widths:
            raise PowerError(f"VCD change of an undeclared variable {code!r}")
        self.changes.append((time, code, value))

    def code(self, scope, name):
        key = (tuple(scope), name)
        if key not in self.variables:
            raise PowerError(f"no variable {'.'.join(key[0])}.{name} in the VCD")
        return self.variables[key]

    def first_rise(self, scope, name, after):
        """The time (s) of the first rise to 1 of a one-bit variable after `after` (s)."""
        code = self.code(scope, name)
        if self.widths[code] != 1:
            raise PowerError(f"{name} is not one bit wide")
        last = None
        for time, changed, value in self.changes:
            if changed != code:
                continue
            if time * self.unit > after and value == "1" and last != "1":
                return time * self.unit
            last = value
        raise PowerError(f"{name} never rises after {after * 1e9:.3f} ns")

    def window(self, start, end):
        """The VCD of [start, end] (s), from time 0, every variable's value at start
        given first and a time stamp at the end."""
        first = round(start / self.unit)
        last = round(end / self.unit)
        if last <= first:
            raise PowerError("the VCD window is empty")
        if self.end < last:
            raise PowerError(f"the VCD ends at {self.end * self.unit * 1e9:.3f} ns, before the window")
        state = {}
        lines = []
        stamp = None
        for time, code, value in self.changes:
            if time <= first:
                state[code] = value
                continue
            if time > last:
                break
            if time != stamp:
                lines.append(f"#{time - first}")
                stamp = time
            lines.append(self._line(code, value))
        initial = [self._line(code, state.get(code, "x" if self.widths[code] == 1 else "bx"))
                   for code in self.widths]
        return "".join([self.header, "#0\n$dumpvars\n", *(line + "\n" for line in initial), "$end\n",
                        *(line + "\n" for line in lines), f"#{last - first}\n"])

    @staticmethod
    def _line(code, value):
        return f"{value} {code}" if value[0] in "bBrR" else f"{value}{code}"


# OpenSTA
def script(liberty, netlist, spef, vcd, period):
    # One virtual clock: read_vcd wants a clock, and with no clock on a pin every
    # pin takes its activity from the dump.
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design tailtimer_logic",
        f"create_clock -name conversion -period {period * 1e9:.6g}",
        "set_input_transition 0.1 [all_inputs]",
        "set_load 0.005 [all_outputs]",
        f"read_spef {spef}",
        f"read_vcd -scope {'/'.join(SCOPE)} {vcd}",
        "puts \"@@ annotation\"",
        "report_activity_annotation",
        "puts \"@@ power\"",
        "report_power -digits 6",
        "puts \"@@ end\"",
        "",
    ])


def power_report(text):
    """Total and group powers (W) of report_power. Every group row and the total must be there,
    the groups must add up to the total, and the shares must read 100%."""
    found = {}
    for name in (*GROUPS, "Total"):
        rows = re.findall(rf"^{name}\s+" + r"\s+".join([NUMBER] * 4) + r"\s+" + NUMBER + r"%\s*$", text, re.M)
        if len(rows) != 1:
            raise PowerError(f"report_power has {len(rows)} rows for {name}")
        internal, switching, leakage, total, _ = map(float, rows[0])
        if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-12):
            raise PowerError(f"report_power row {name} does not add up")
        found[name] = total
    if found["Total"] <= 0:
        raise PowerError("report_power gives no positive total")
    groups = sum(found[name] for name in GROUPS)
    if abs(groups - found["Total"]) > 1e-3 * found["Total"]:
        raise PowerError("the groups of report_power do not add up to its total")
    return found


def annotation(text):
    """(annotated, unannotated) pin counts from report_activity_annotation."""
    rows = dict(re.findall(r"^\s*(vcd|unannotated)\s+(\d+)\s*$", text, re.M))
    if "vcd" not in rows or "unannotated" not in rows:
        raise PowerError("report_activity_annotation gives no vcd or unannotated count")
    return int(rows["vcd"]), int(rows["unannotated"])


def run(vcd_text, start, end, folder, process="tt"):
    """Logic power (W) over [start, end] of the dump of the run in `folder`, with the groups."""
    folder = Path(folder)
    if process not in LIBERTY:
        raise PowerError(f"no Liberty corner for process {process}")
    for path in (NETLIST, FLOW_NETLIST, SPEF):
        if not path.is_file():
            raise PowerError(f"missing {path}: run make rtl")
    sta = shutil.which("sta")
    if sta is None:
        raise PowerError("OpenSTA (sta) is not on the path")

    dump = Dump(vcd_text)
    (folder / "logic_window.vcd").write_text(dump.window(start, end))
    (folder / "logic.spef").write_text(plain_spef(SPEF.read_text(), FLOW_NETLIST.read_text()))
    path = folder / "logic_power.tcl"
    liberty = LIBERTY_DIR / f"sky130_fd_sc_hd__{LIBERTY[process]}.lib"
    path.write_text(script(liberty, NETLIST, folder / "logic.spef", folder / "logic_window.vcd", end - start))

    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "logic_power.log").write_text(log)
    if result.returncode != 0:
        raise PowerError(f"OpenSTA exited with {result.returncode}, see {folder / 'logic_power.log'}")
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|Warning)", line)]
    if errors:
        raise PowerError("OpenSTA: " + "; ".join(errors[:5]))
    parts = flow.sections(log)
    if "end" not in parts:
        raise PowerError("OpenSTA stopped before the end of the power script")
    annotated, unannotated = annotation(parts["annotation"])
    if annotated == 0 or unannotated > UNANNOTATED_SHARE * (annotated + unannotated):
        raise PowerError(f"{unannotated} of {annotated + unannotated} pins have no activity from the dump")
    found = power_report(parts["power"])
    found["annotated_pins"] = annotated
    found["unannotated_pins"] = unannotated
    return found

