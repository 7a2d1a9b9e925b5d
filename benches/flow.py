#!/usr/bin/env python3
"""Routing violations and slack of the logic after the stock OpenROAD flow."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path("build/flow")
SDC = Path("flow/tailtimer_logic.sdc")
NETLIST = FLOW_DIR / "tailtimer_logic.v"
SPEF = FLOW_DIR / "tailtimer_logic.spef"
ROUTE_LOG = FLOW_DIR / "route.log"
ROUTE_DRC = FLOW_DIR / "route_drc.rpt"

LIBERTY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}
DERATE = 0.05

CODE_REGISTER = "[get_pins {conversion_control.code[*]*/D}]"
OUTER_COUNTER = "[get_pins {outer_counter.*/D}]"

# Path families that must be timed, each with its report command and the
# lines its worst path must show
FAMILIES = [
    ("outer_counter", f"-path_delay max -to {OUTER_COUNTER}",
     ["Path Group: wrap"]),
    ("outer_counter_hold", f"-path_delay min -to {OUTER_COUNTER}",
     ["Path Group: wrap", "library hold time"]),
    ("latches_to_code", f"-path_delay max -from [get_ports {{lp[*] ln[*]}}] -to {CODE_REGISTER}",
     ["Path Group: stop", "clocked by stop"]),
    ("counters_to_code", f"-path_delay max -from [get_ports {{q[*] h g}}] -to {CODE_REGISTER}",
     ["Path Group: stop"]),
    ("outer_to_code", f"-path_delay max -from [get_pins {{outer_counter.*/CLK_N}}] -to {CODE_REGISTER}",
     ["Path Group: stop", "clock wrap (fall edge)"]),
    ("valid_to_ready", "-path_delay max -to [get_pins {conversion_control.ready*/D}]",
     ["Path Group: stop"]),
    ("code_before_ready", "-path_delay max -to [get_ports {code[*]}] -path_group stop",
     ["data check setup time"]),
    ("arm_recovery_outer", "-path_delay max -from [get_ports arm] -to [get_pins {outer_counter.*/RESET_B}]",
     ["recovery check"]),
    ("arm_recovery_code", "-path_delay max -from [get_ports arm] -to [get_pins {conversion_control.*/RESET_B}]",
     ["recovery check"]),
    ("arm_removal_outer", "-path_delay min -from [get_ports arm] -to [get_pins {outer_counter.*/RESET_B}]",
     ["removal check"]),
    ("arm_removal_code", "-path_delay min -from [get_ports arm] -to [get_pins {conversion_control.*/RESET_B}]",
     ["removal check"]),
]

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def route_violations(log_text, drc_text):
    """Final violation count of the detailed router, checked against its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed router log gives no violation count")
    final = int(counts[-1])
    reported = 0
    for line in drc_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            reported += 1
        elif not line[0].isspace():
            raise FlowError(f"unparsed line in the DRC report: {line!r}")
    if reported != final:
        raise FlowError(f"the router counted {final} violations, its report lists {reported}")
    return final


def chain_cells(netlist_text, stages=10):
    """Check that every stage of the capture chain survived the flow as instantiated."""
    for stage in range(stages):
        for master, role in (("and2b_1", "gate"), ("dlygate4sd3_1", "delay")):
            name = re.escape(f"\\conversion_control.stage[{stage}].{role}")
            if not re.search(rf"^\s*sky130_fd_sc_hd__{master}\s+{name}\s", netlist_text, re.M):
                raise FlowError(f"chain stage {stage} has lost its {master} ({role})")


def sections(text):
    """Split an STA log at its '@@ NAME' markers."""
    parts = {}
    name = None
    for line in text.splitlines():
        match = re.fullmatch(r"@@ (\S+)", line.strip())
        if match:
            name = match.group(1)
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    return {key: "\n".join(lines) for key, lines in parts.items()}


def worst_slack(text):
    match = re.fullmatch(r"\s*worst slack (?:max|min) " + NUMBER + r"\s*", text)
    if not match:
        raise FlowError(f"unparsed worst slack: {text.strip()!r}")
    return float(match.group(1))


def path_slack(text, expected):
    """Slack of a full path report, which must show each expected line."""
    if "No paths found" in text:
        raise FlowError("no constrained path")
    for needle in expected:
        if needle not in text:
            raise FlowError(f"the worst path does not show {needle!r}")
    slacks = re.findall(r"^\s*" + NUMBER + r"\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M)
    if len(slacks) != 1:
        raise FlowError(f"expected one slack line, found {len(slacks)}")
    return float(slacks[0])


def ready_after_stop(text):
    """Delay from the Stop edge to ready at its pin, from a full path report."""
    path_slack(text, ["clock stop (rise edge)", "ready (out)"])
    edge = re.search(r"^\s*" + NUMBER + r"\s+" + NUMBER + r"\s+clock stop \(rise edge\)", text, re.M)
    arrival = re.search(r"^\s*" + NUMBER + r"\s+data arrival time\s*$", text, re.M)
    if not edge or not arrival:
        raise FlowError("the ready path shows no Stop edge or arrival")
    return float(arrival.group(1)) - float(edge.group(2))


def check_setup(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError("check_setup: " + "; ".join(lines[:5]))


def sta_script(liberty, body):
    return "\n".join([
        "set ::sta_gated_clock_checks_enabled 0",
        f"read_liberty {liberty}",
        f"read_verilog {NETLIST.resolve()}",
        "link_design tailtimer_logic",
        *body,
        "",
    ])


def corner_script(liberty):
    body = [
        f"read_sdc {SDC.resolve()}",
        f"read_spef {SPEF.resolve()}",
        f"set_timing_derate -early {1 - DERATE}",
        f"set_timing_derate -late {1 + DERATE}",
        "puts \"@@ check_setup\"",
        "check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay -loops -generated_clocks",
        "puts \"@@ setup\"",
        "report_worst_slack -max -digits 4",
        "puts \"@@ hold\"",
        "report_worst_slack -min -digits 4",
    ]
    for name, arguments, _ in FAMILIES:
        body += [f"puts \"@@ {name}\"", f"report_checks {arguments} -format full -digits 4"]
    body += [
        "puts \"@@ ready\"",
        "report_checks -path_delay max -from [get_clocks stop] -to [get_ports ready] -format full -digits 4",
        "puts \"@@ end\"",
    ]
    return sta_script(liberty, body)


def run_sta(sta, script, folder, name):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA exited with {result.returncode} at {name}")
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|Warning)", line)]
    if errors:
        raise FlowError(f"OpenSTA at {name}: " + "; ".join(errors[:5]))
    parts = sections(log)
    if "end" not in parts:
        raise FlowError(f"OpenSTA stopped early at {name}")
    return parts


def corner_figures(parts):
    def part(name):
        if name not in parts:
            raise FlowError(f"the STA log has no {name} section")
        return parts[name]

    check_setup(part("check_setup"))
    figures = {
        "setup": worst_slack(part("setup")),
        "hold": worst_slack(part("hold")),
        "ready_after_stop": ready_after_stop(part("ready")),
    }
    for name, _, expected in FAMILIES:
        try:
            figures[name] = path_slack(part(name), expected)
        except FlowError as error:
            raise FlowError(f"{name}: {error}")
    return figures


def main():
    missing = [str(path) for path in (NETLIST, SPEF, ROUTE_LOG, ROUTE_DRC) if not path.is_file()]
    if missing:
        print("missing outputs of make flow: " + ", ".join(missing), file=sys.stderr)
        return 1
    sta = shutil.which("sta")
    if sta is None:
        print("OpenSTA (sta) is not on the path", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", FLOW_DIR / "bench"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        chain_cells(NETLIST.read_text())
        violations = route_violations(ROUTE_LOG.read_text(), ROUTE_DRC.read_text())
        results = {}
        for corner, library in CORNERS.items():
            liberty = LIBERTY_DIR / f"sky130_fd_sc_hd__{library}.lib"
            results[corner] = corner_figures(run_sta(sta, corner_script(liberty), folder, corner))
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for corner, figures in results.items():
        for name, _, _ in FAMILIES:
            print(f"{corner} {name} slack {figures[name]:.4f} ns", file=sys.stderr)
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {results[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {results[corner]['hold']:.4f}")
    for corner in CORNERS:
        print(f"ready_after_stop_{corner}_ns = {results[corner]['ready_after_stop']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
