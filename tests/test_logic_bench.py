import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402

CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL = ["outer_counter.sv", "decoder.sv", "conversion_control.sv", "tailtimer_logic.sv", "cosim_cells.sv"]

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT done gate\\.a/B (0.010::0.020))
    (INTERCONNECT gate\\.a/X delay\\[1\\]/A (0.100::0.200) (0.300::0.400))
    (INTERCONNECT delay\\[1\\]/X flop/CLK (0.001::0.002))
    (INTERCONNECT flop/Q code[0] (0.050::0.060))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__and2b_1")
  (INSTANCE gate\\.a)
  (DELAY
   (ABSOLUTE
    (IOPATH A_N X () (0.5::0.6))
    (IOPATH B X (1.0::2.0) (3.0::4.0))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlygate4sd3_1")
  (INSTANCE delay\\[1\\])
  (DELAY
   (ABSOLUTE
    (IOPATH A X (5.0::6.0) (7.0::8.0))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dfrtp_1")
  (INSTANCE flop)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.3::0.4) (0.3::0.4))
   )
  )
  (TIMINGCHECK
    (SETUP (posedge D) (posedge CLK) (0.1::0.1))
  )
 )
)
"""


def test_escaped_names_become_plain():
    text = "sky130_fd_sc_hd__buf_2 \\stage[0].delay  (.A(\\x.y ), .X(net));\n"
    assert logic.plain_netlist(text) == "sky130_fd_sc_hd__buf_2 stage_0__delay  (.A(x_y ), .X(net));\n"
    with pytest.raises(logic.BenchError):
        logic.plain_netlist("wire a_b;\nwire \\a.b ;\n")


def test_wires_fold_into_the_cell_they_drive():
    text, iopaths, dropped = logic.prepare_sdf(SDF)
    assert "INTERCONNECT" not in text and "TIMINGCHECK" not in text
    assert "(INSTANCE gate_a)" in text and "(INSTANCE delay_1_)" in text

    # The larger of rise and fall, added to every edge of the IOPATH
    assert logic.pick(iopaths[("delay_1_", "A", "X")][0], "max") == pytest.approx(6.4)
    assert logic.pick(iopaths[("delay_1_", "A", "X")][0], "min") == pytest.approx(5.3)
    assert logic.pick(iopaths[("gate_a", "B", "X")][1], "max") == pytest.approx(4.02)
    assert iopaths[("gate_a", "A_N", "X")][0] == []
    assert logic.pick(iopaths[("flop", "CLK", "Q")][0], "max") == pytest.approx(0.402)

    # A wire into a port of the design has no cell to go into.
    assert [(load, delay) for _, load, delay in dropped] == [("code[0]", 0.06)]


def test_sdf_errors():
    with pytest.raises(logic.BenchError):
        logic.prepare_sdf(SDF.replace("(DIVIDER /)", "(DIVIDER .)"))
    with pytest.raises(logic.BenchError):
        logic.prepare_sdf(SDF[:-3])
    with pytest.raises(logic.BenchError):
        logic.pick(["1.0::"], "max")


NETLIST = """module tailtimer_logic(arm, done, code);
  sky130_fd_sc_hd__and2b_1 g0 (.A_N(arm), .B(done), .X(n0));
  sky130_fd_sc_hd__dlygate4sd3_1 d0 (.A(n0), .X(t1));
STAGES
  sky130_fd_sc_hd__clkbuf_2 cb (.A(t8), .X(clock));
FLOPS
endmodule
"""


def chain_netlist(stages=8):
    lines = []
    for stage in range(1, stages):
        lines.append(f"  sky130_fd_sc_hd__and2b_1 g{stage} (.A_N(arm), .B(t{stage}), .X(n{stage}));")
        lines.append(f"  sky130_fd_sc_hd__dlygate4sd3_1 d{stage} (.A(n{stage}), .X(t{stage + 1}));")
    flops = [f"  sky130_fd_sc_hd__dfrtp_1 f{bit} (.CLK(clock), .D(d{bit}), .Q(code[{bit}]), .RESET_B(r));"
             for bit in range(11)]
    return NETLIST.replace("STAGES", "\n".join(lines)).replace("FLOPS", "\n".join(flops))


def test_chain_from_done_to_the_code_register():
    hops, flops = logic.chain(chain_netlist())
    assert hops[0] == ("g0", "B", "X")
    assert hops[-1] == ("cb", "A", "X")
    assert len(hops) == 17
    assert flops == [f"f{bit}" for bit in range(11)]

    probes = logic.probes(hops, flops)
    assert "`define CHAIN_START logic_tb.model.logic_core.g0.B" in probes
    assert "`define CAPTURE logic_tb.model.logic_core.f0.CLK" in probes

    # Rise delays: slow takes the late value, fast the early one
    iopaths = {(name, pin, output): [["1.0::3.0"], ["9.0::9.0"]] for name, pin, output in hops}
    assert logic.chain_sum(hops, iopaths, "max") == pytest.approx(51.0)
    assert logic.chain_sum(hops, iopaths, "min") == pytest.approx(17.0)
    del iopaths[hops[3]]
    with pytest.raises(logic.BenchError):
        logic.chain_sum(hops, iopaths, "max")


def test_chain_errors():
    with pytest.raises(logic.BenchError):
        logic.chain(chain_netlist(stages=6))
    with pytest.raises(logic.BenchError):
        logic.chain(chain_netlist().replace("sky130_fd_sc_hd__clkbuf_2 cb", "sky130_fd_sc_hd__inv_2 cb"))
    with pytest.raises(logic.BenchError):
        logic.chain(chain_netlist().replace(".CLK(clock), .D(d3)", ".CLK(other), .D(d3)"))


GOOD = """FAIL conversion 12 (random) interval 1000.0 ps code 4 expected 5 (position 5.200): code against the sample position
conversions = 10405
failures = 1
capture_delay_ns = 9.9200
capture_margin_ns = 7.0350
"""


def test_logic_output():
    figures, failed = logic.parse_output(GOOD)
    assert figures["conversions"] == 10405 and figures["failures"] == 1
    assert figures["capture_margin_ns"] == pytest.approx(7.035)
    assert failed[0].startswith("FAIL conversion 12 ")

    for garbled in (GOOD + "model: cannot open the parameter file\n",
                    GOOD.replace("failures = 1", "failures = 2"),
                    GOOD.replace("conversions = 10405\n", ""),
                    GOOD + "failures = 1\n",
                    GOOD.replace("9.9200", "nan")):
        with pytest.raises(logic.BenchError):
            logic.parse_output(garbled)


def test_missing_flow_files_fail(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    netlist = tmp_path / "netlist.v"
    slow = tmp_path / "slow.sdf"
    netlist.write_text(chain_netlist())
    slow.write_text(SDF)
    for script, arguments, missing in (
        ("logic.py", ["--netlist", str(tmp_path / "none.v")], "none.v"),
        ("logic.py", ["--netlist", str(netlist), "--sdf-slow", str(slow), "--sdf-fast", str(tmp_path / "none.sdf")], "none.sdf"),
        ("reset.py", ["--netlist", str(tmp_path / "none.v")], "none.v"),
    ):
        result = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT,
                                capture_output=True, text=True, env=environment)
        assert result.returncode != 0
        assert f"missing {tmp_path / missing}" in result.stdout


def test_reset_output():
    text = "unknown output bit 2 of {armed, ovf, ready, code}: x\noutputs_checked = 14\nunknown_outputs = 1\n"
    assert reset.parse_output(text) == {"outputs_checked": 14, "unknown_outputs": 1}
    for garbled in (text.replace("unknown_outputs = 1", "unknown_outputs = 0"),
                    text.replace("outputs_checked = 14\n", ""),
                    text + "VVP ERROR\n"):
        with pytest.raises(reset.BenchError):
            reset.parse_output(garbled)

    netlist = "module tailtimer_logic(a, b, c);\n  output [10:0] code;\n  output ready, ovf;\n  input a;\nendmodule\n"
    assert reset.output_bits(netlist) == 13
    with pytest.raises(reset.BenchError):
        reset.output_bits(netlist.replace("tailtimer_logic", "other"))


# Planted cases on copies of the gate netlist
@pytest.fixture(scope="module")
def gate_netlist():
    built = subprocess.run(["make", "-s", "rtl"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return (ROOT / "build/rtl/tailtimer_logic.v").read_text()


def reset_count(tmp_path, text):
    netlist = tmp_path / "tailtimer_logic.v"
    netlist.write_text(text)
    return reset.bench(netlist, tmp_path / "run")["unknown_outputs"]


def test_reset_bench_counts_one_unknown_output(tmp_path, gate_netlist):
    assert reset_count(tmp_path, gate_netlist) == 0

    # The ready flop without its reset
    flop = re.search(r"(sky130_fd_sc_hd__dfrtp_1\s+\S+\s*\((?:(?!\);).)*?\.Q\(ready\)(?:(?!\);).)*?\);)", gate_netlist, re.S)
    assert flop is not None
    no_reset = re.sub(r"\.RESET_B\([^()]*\)", ".RESET_B(1'b1)", flop.group(1))
    assert reset_count(tmp_path, gate_netlist.replace(flop.group(1), no_reset)) == 1

    # armed left undriven
    assert gate_netlist.count(".Y(armed)") == 1
    assert reset_count(tmp_path, gate_netlist.replace(".Y(armed)", ".Y(armed_open)")) == 1


# Planted fault on a copy of the RTL, the short part of the logic bench
def logic_failures(tmp_path, rtl):
    (tmp_path / "probes.svh").write_text(
        "`define CHAIN_START logic_tb.model.logic_core.conversion_control.done\n"
        "`define CAPTURE logic_tb.model.logic_core.conversion_control.capture\n"
        "`define CODE_INPUTS logic_tb.model.logic_core.conversion_control.code_in\n")
    image = tmp_path / "logic.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-DSKY130_FD_SC_HD__DLYGATE4SD3_1_V",
         "-I", str(tmp_path), "-o", str(image), str(ROOT / "benches/logic_tb.sv"), str(ROOT / "model/tailtimer_model.sv"),
         *[str(rtl / name) for name in RTL], str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v")],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image), f"+params={ROOT / 'tests/cases/logic/bench.params'}", "+part=short"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, failed = logic.parse_output(result.stdout)
    assert figures["conversions"] > 1000 and figures["arm_pulses"] == 50
    return figures["failures"]


def test_logic_bench_catches_the_planted_fault(tmp_path):
    clean = tmp_path / "clean"
    clean.mkdir()
    assert logic_failures(clean, ROOT / "rtl") == 0

    copy = tmp_path / "fault"
    (copy / "rtl").mkdir(parents=True)
    for name in RTL:
        (copy / "rtl" / name).write_text((ROOT / "rtl" / name).read_text())
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/logic_code_reset.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert logic_failures(copy, copy / "rtl") > 0


def test_logic_bench_catches_a_window_that_trusts_the_count_too_late(tmp_path):
    copy = tmp_path / "late"
    (copy / "rtl").mkdir(parents=True)
    for name in RTL:
        (copy / "rtl" / name).write_text((ROOT / "rtl" / name).read_text())
    decoder = copy / "rtl" / "decoder.sv"
    text = decoder.read_text()
    assert "early = fine[2] &&" in text
    decoder.write_text(text.replace("early = fine[2] &&", "early = (fine >= 3'd6) &&"))
    assert logic_failures(copy, copy / "rtl") > 0
