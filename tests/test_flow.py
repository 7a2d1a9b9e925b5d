import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# Router report

def test_clean_route_takes_the_last_count():
    assert flow.route_violations(case("route_clean.log"), case("drc_empty.rpt")) == 0


def test_route_with_three_violations():
    assert flow.route_violations(case("route_three.log"), case("drc_three.rpt")) == 3


def test_route_count_must_match_report():
    with pytest.raises(flow.FlowError, match="lists 3"):
        flow.route_violations(case("route_clean.log"), case("drc_three.rpt"))
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations(case("route_three.log"), case("drc_empty.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(case("route_nocount.log"), case("drc_empty.rpt"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.route_violations(case("route_three.log"), case("drc_garbled.rpt"))


# Timing reports

def test_slow_corner_known_answers():
    figures = flow.corner_figures(flow.sections(case("corner_slow.log")))
    assert figures["setup"] == pytest.approx(1.0736)
    assert figures["hold"] == pytest.approx(0.6586)
    assert figures["valid_to_ready"] == pytest.approx(1.0736)
    assert figures["outer_counter_hold"] == pytest.approx(0.6586)
    assert figures["code_before_ready"] == pytest.approx(5.0)
    assert figures["ready_after_stop"] == pytest.approx(28.1472 - 12.244)


def test_fast_corner_keeps_negative_slack():
    figures = flow.corner_figures(flow.sections(case("corner_fast.log")))
    assert figures["setup"] == pytest.approx(-0.25)
    assert figures["valid_to_ready"] == pytest.approx(-0.25)
    assert figures["hold"] == pytest.approx(0.2116)
    assert figures["ready_after_stop"] == pytest.approx(17.6942 - 12.244)


def test_unconstrained_family_fails():
    with pytest.raises(flow.FlowError, match="code_before_ready: no constrained path"):
        flow.corner_figures(flow.sections(case("corner_unconstrained.log")))


def test_garbled_worst_slack_fails():
    with pytest.raises(flow.FlowError, match="unparsed worst slack"):
        flow.corner_figures(flow.sections(case("corner_garbled.log")))


def test_missing_section_fails():
    parts = flow.sections(case("corner_slow.log"))
    del parts["arm_removal_code"]
    with pytest.raises(flow.FlowError, match="no arm_removal_code section"):
        flow.corner_figures(parts)


def test_path_must_show_its_relation():
    parts = flow.sections(case("corner_slow.log"))
    text = parts["outer_to_code"].replace("clock wrap (fall edge)", "clock wrap (rise edge)")
    with pytest.raises(flow.FlowError, match="fall edge"):
        flow.path_slack(text, ["clock wrap (fall edge)"])


def test_check_setup_warning_fails():
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.check_setup("Warning: There are 12 unconstrained endpoints.\n  code[0]\n")
    flow.check_setup("\n")


# Capture chain

def chain_netlist(stages=10, skip=None):
    lines = []
    for stage in range(stages):
        for master, role in (("and2b_1", "gate"), ("dlygate4sd3_1", "delay")):
            if (stage, role) != skip:
                lines.append(f" sky130_fd_sc_hd__{master} \\conversion_control.stage[{stage}].{role} (.A(x));")
    return "\n".join(lines)


def test_chain_complete():
    flow.chain_cells(chain_netlist())


def test_chain_missing_delay_fails():
    with pytest.raises(flow.FlowError, match="stage 7 has lost its dlygate4sd3_1"):
        flow.chain_cells(chain_netlist(skip=(7, "delay")))


def test_chain_resized_fails():
    netlist = chain_netlist().replace("and2b_1 \\conversion_control.stage[3].gate", "and2b_2 \\conversion_control.stage[3].gate")
    with pytest.raises(flow.FlowError, match="stage 3"):
        flow.chain_cells(netlist)
