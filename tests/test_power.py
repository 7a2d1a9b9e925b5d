import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic_power  # noqa: E402
import power  # noqa: E402
import readout  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "power"


def case(name):
    return (CASES / name).read_text()


# OpenSTA's power report

def test_report_known_answer():
    found = logic_power.power_report(case("report.log"))
    assert found["Total"] == pytest.approx(1.405866e-04, rel=1e-6)
    assert found["Sequential"] == pytest.approx(3.218482e-05, rel=1e-6)
    assert found["Combinational"] == pytest.approx(1.084018e-04, rel=1e-6)
    assert found["Clock"] == 0


def test_report_without_total_fails():
    with pytest.raises(logic_power.PowerError, match="0 rows for Total"):
        logic_power.power_report(case("report_no_total.log"))


def test_report_without_a_group_fails():
    with pytest.raises(logic_power.PowerError, match="Combinational"):
        logic_power.power_report(case("report_no_group.log"))


def test_report_row_that_does_not_add_up_fails():
    with pytest.raises(logic_power.PowerError, match="row Combinational"):
        logic_power.power_report(case("report_row_sum.log"))


def test_report_groups_must_add_up_to_total():
    doubled = case("report.log").replace(
        "Total                8.680270e-05 5.378248e-05 1.450994e-09 1.405866e-04",
        "Total                1.736054e-04 1.075650e-04 2.901988e-09 2.811733e-04")
    with pytest.raises(logic_power.PowerError, match="groups"):
        logic_power.power_report(doubled)


def test_annotation_known_answer():
    assert logic_power.annotation(case("annotation.log")) == (1074, 0)
    assert logic_power.annotation("vcd 10\nunannotated 3\n") == (10, 3)


def test_annotation_missing_fails():
    with pytest.raises(logic_power.PowerError, match="unannotated"):
        logic_power.annotation("vcd 10\n")


# Parasitics with plain names

SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "tailtimer_logic"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []

*NAME_MAP
*1 conversion_control\\.capture
*2 q[7]_regs
*3 code[0]
*4 _017_
*5 hold\\[3\\]\\.gate

*D_NET *1 0.0021
*CONN
*I *5:X O *D sky130_fd_sc_hd__and2_1
*I conversion_control\\.stage\\[0\\]\\.gate:B I *D sky130_fd_sc_hd__and2b_1
*END
"""

NETLIST = """wire \\conversion_control.capture ;
wire \\q[7]_regs ;
sky130_fd_sc_hd__and2_1 \\hold[3].gate (.X(x));
sky130_fd_sc_hd__and2b_1 \\conversion_control.stage[0].gate (.B(y));
"""


def test_spef_names_become_plain():
    text = logic_power.plain_spef(SPEF, NETLIST)
    assert "*1 conversion_control_capture\n" in text
    assert "*2 q_7__regs\n" in text
    assert "*5 hold_3__gate\n" in text
    assert "*I conversion_control_stage_0__gate:B I" in text


def test_spef_keeps_bus_bits_and_references():
    text = logic_power.plain_spef(SPEF, NETLIST)
    assert "*3 code[0]\n" in text
    assert "*4 _017_\n" in text
    assert "*I *5:X O" in text


def test_spef_with_another_divider_fails():
    with pytest.raises(logic_power.PowerError, match="divider"):
        logic_power.plain_spef(SPEF.replace("*DIVIDER /", "*DIVIDER ."), NETLIST)


def test_not_a_spef_fails():
    with pytest.raises(logic_power.PowerError, match="SPEF"):
        logic_power.plain_spef("garbage\n", NETLIST)


# Value change dump

VCD = """$timescale 1ps $end
$scope module tailtimer_cosim $end
$scope module logic_core $end
$var wire 1 ! ready $end
$var wire 1 " clock $end
$var wire 2 # count [1:0] $end
$scope module cell $end
$var wire 1 $ X $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
b00 #
x$
$end
#1000
1"
0$
#2000
0"
b01 #
#3000
1"
#4000
0"
1!
b10 #
#6000
1"
0!
#7000
1!
"""


def test_dump_declarations():
    dump = logic_power.Dump(VCD)
    assert dump.unit == pytest.approx(1e-12)
    assert dump.code(logic_power.SCOPE, "ready") == "!"
    assert dump.code((*logic_power.SCOPE, "cell"), "X") == "$"
    assert dump.end == 7000


def test_first_rise_known_answer():
    dump = logic_power.Dump(VCD)
    assert dump.first_rise(logic_power.SCOPE, "ready", 0) == pytest.approx(4e-9)
    assert dump.first_rise(logic_power.SCOPE, "ready", 5e-9) == pytest.approx(7e-9)
    with pytest.raises(logic_power.PowerError, match="never rises"):
        dump.first_rise(logic_power.SCOPE, "ready", 7.5e-9)


def test_window_starts_from_the_state_at_its_start():
    text = logic_power.Dump(VCD).window(1.5e-9, 4e-9)
    body = text.split("$enddefinitions $end\n", 1)[1].split()
    assert body[:7] == ["#0", "$dumpvars", "0!", '1"', "b00", "#", "0$"]
    # changes after the start, shifted by it, then the end stamp
    assert body[7:] == ["$end", "#500", '0"', "b01", "#", "#1500", '1"', "#2500", '0"', "1!", "b10", "#", "#2500"]


def test_window_counts_transitions_of_its_span_only():
    window = logic_power.Dump(logic_power.Dump(VCD).window(1.5e-9, 6.5e-9))
    clock = window.code(logic_power.SCOPE, "clock")
    changes = [time for time, code, _ in window.changes if code == clock]
    # the value at the start plus the edges at 2, 3, 4 and 6 ns
    assert changes == [0, 500, 1500, 2500, 4500]
    assert window.end == 5000


def test_window_past_the_dump_fails():
    with pytest.raises(logic_power.PowerError, match="before the window"):
        logic_power.Dump(VCD).window(1e-9, 8e-9)


def test_empty_window_fails():
    with pytest.raises(logic_power.PowerError, match="empty"):
        logic_power.Dump(VCD).window(4e-9, 4e-9)


def test_dump_without_definitions_fails():
    with pytest.raises(logic_power.PowerError, match="enddefinitions"):
        logic_power.Dump(VCD.replace("$enddefinitions $end", ""))


def test_dump_with_undeclared_variable_fails():
    with pytest.raises(logic_power.PowerError, match="undeclared"):
        logic_power.Dump(VCD + "1%\n")


def test_dump_with_garbled_token_fails():
    with pytest.raises(logic_power.PowerError, match="unparsed"):
        logic_power.Dump(VCD + "?oops\n")


def test_dump_going_back_in_time_fails():
    with pytest.raises(logic_power.PowerError, match="back"):
        logic_power.Dump(VCD + "#6500\n")


def test_missing_variable_fails():
    with pytest.raises(logic_power.PowerError, match="no variable"):
        logic_power.Dump(VCD).first_rise(logic_power.SCOPE, "armed", 0)


# Supplies by block

DESIGN = """* hierarchy of the tests
.subckt leaf a b vdd vss
m1 b a vdd vdd pfet
.ends leaf
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__inv_1
.subckt delay_cell a b vdd vss
.ends delay_cell
.subckt ring_core a b vdd
+ vss
xs1 a b vdd vss delay_cell
xdummy vdd a vdd vss delay_cell
xlatch a c vdd vss leaf
xdriver a vss vss vdd vdd d sky130_fd_sc_hd__inv_1
.ends ring_core
.subckt inner_counter a vdd vss
xc a q vdd vss leaf
.ends inner_counter
.subckt front_end a vdd vss
xf a q vdd vss leaf
.ends front_end
.subckt tdc_core a b vdd vss
xring a b vdd vss ring_core
xinner a vdd vss inner_counter
xfront a vdd vss front_end
xbias a vbias vdd vss leaf
xfilter vbias vbn vdd vss leaf
cwire a vss 2f
.ends tdc_core
.subckt logic a vdd vss
.ends logic
.subckt tailtimer a b vdd vss
xcore a b vdd vss tdc_core
xlogic a vdd vss logic
.ends tailtimer
"""


def split_lines():
    text = power.split_hierarchy(power.subcircuits(DESIGN))
    return {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}


def test_subcircuits_join_continuations():
    known = power.subcircuits(DESIGN)
    assert known["ring_core"][0] == ["a", "b", "vdd", "vss"]
    assert known["sky130_fd_sc_hd__inv_1"][0][3:5] == ["VPB", "VPWR"]


def test_ring_core_split_by_instance():
    lines = split_lines()
    assert lines["xs1"][3] == "supply_ring"
    assert lines["xlatch"][3] == "supply_buffers_latches"
    assert lines["xdriver"][3:6] == ["vss", "supply_buffers_latches", "supply_buffers_latches"]


def test_signal_tied_to_the_supply_stays():
    lines = split_lines()
    assert lines["xdummy"][1:4] == ["vdd", "a", "supply_ring"]


def test_core_groups_and_new_bias_instances():
    lines = split_lines()
    assert lines["xinner"][2] == "supply_inner_counter"
    assert lines["xfront"][2] == "supply_front_end"
    assert lines["xbias"][3] == "supply_bias"
    assert lines["xfilter"][3] == "supply_bias"
    assert lines["xring"][-1] == "ring_core_split"
    assert lines["xring"][-6:-1] == [power.supply_net(group) for group in power.GROUPS]
    assert lines["cwire"] == ["cwire", "a", "vss", "2f"]


def test_extracted_ring_core_split_by_net():
    flat = """.subckt ring_core p0 p4 m0 vdd vss
X0 p0 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 xs1_psp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1.5
X2 vdd run_b xs1_run_local vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 m0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 m0 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 vdd m0 spare0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
.ends ring_core
"""
    start = DESIGN.index(".subckt ring_core")
    end = DESIGN.index(".ends ring_core") + len(".ends ring_core\n")
    text = power.split_hierarchy(power.subcircuits(DESIGN[:start] + flat + DESIGN[end:]))
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    assert lines["X0"][3:5] == ["supply_ring", "supply_ring"]
    assert lines["X1"][3] == "supply_ring"
    assert lines["X2"][1] == "supply_ring"
    assert lines["X3"][3] == "supply_buffers_latches"
    assert lines["X4"][3:5] == ["vss", "vss"]
    assert lines["X5"][1] == "supply_buffers_latches"


def test_logic_stays_on_the_one_supply():
    lines = split_lines()
    assert lines["xlogic"] == ["xlogic", "a", "vdd", "vss", "logic"]
    assert lines["xcore"][-1] == "tdc_core_split"


def test_supply_pin_on_another_net_fails():
    design = DESIGN.replace("xbias a vbias vdd vss leaf", "xbias a vbias vbat vss leaf")
    with pytest.raises(power.SplitError, match="vbat"):
        power.split_hierarchy(power.subcircuits(design))


def test_unknown_cell_fails():
    design = DESIGN.replace("xfilter vbias vbn vdd vss leaf", "xfilter vbias vbn vdd vss bias_filter")
    with pytest.raises(power.SplitError, match="bias_filter"):
        power.split_hierarchy(power.subcircuits(design))


def test_open_subcircuit_fails():
    with pytest.raises(power.SplitError, match="not closed"):
        power.subcircuits(".subckt a x vdd\nx1 x vdd b\n")


def table(groups, supply):
    time = [0.0, 1e-9, 2e-9]
    columns = {"time": time, "supply": [supply] * 3}
    for group, current in zip(power.GROUPS, groups):
        columns[power.sense_source(group)] = [current] * 3
    return columns


def test_shares_known_answer():
    currents = [100e-6, 200e-6, 50e-6, 20e-6, 10e-6]
    found, total = power.shares(table(currents, -380e-6), 0.5e-9, 1.5e-9, 1.8)
    assert found["ring"] == pytest.approx(180e-6)
    assert found["buffers_latches"] == pytest.approx(360e-6)
    assert total == pytest.approx(684e-6)
    assert power.split_error(found, total) == pytest.approx(0.0)


def test_split_error_sees_a_missing_block():
    currents = [100e-6, 200e-6, 50e-6, 20e-6, 10e-6]
    found, total = power.shares(table(currents, -760e-6), 0.5e-9, 1.5e-9, 1.8)
    assert power.split_error(found, total) == pytest.approx(-0.5)


def test_supply_with_the_wrong_sign_fails():
    with pytest.raises(readout.MeasureError, match="no power"):
        power.shares(table([1e-6] * 5, 5e-6), 0.5e-9, 1.5e-9, 1.8)


def test_group_standing_still_may_read_slightly_negative():
    found, _ = power.shares(table([100e-6, -10e-9, 100e-6, 100e-6, 10e-6], -310e-6), 0.5e-9, 1.5e-9, 1.8)
    assert found["buffers_latches"] == pytest.approx(-18e-9)


def test_group_returning_power_fails():
    with pytest.raises(readout.MeasureError, match="bias"):
        power.shares(table([100e-6, 100e-6, 100e-6, -10e-6, 10e-6], -300e-6), 0.5e-9, 1.5e-9, 1.8)


def test_project_hierarchy_splits(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    known = power.definitions(tmp_path)
    text = power.split_hierarchy(known)
    copies = power.subcircuits(text)
    ring_ports = copies["ring_core_split"][0]
    assert ring_ports[:len(known["ring_core"][0])] == known["ring_core"][0]
    for name in ("ring_core_split", "tdc_core_split"):
        for line in copies[name][1]:
            if line.startswith("x"):
                words = line.split()
                if any(word.startswith(power.KIT_DEVICE) for word in words):
                    assert "vdd" not in words, line
                else:
                    assert any(word.startswith("supply_") for word in words), line
