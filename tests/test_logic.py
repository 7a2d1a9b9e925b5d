import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CAPTURE_STAGES = 8
READY_STAGES = 2

CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "SUM", "COUT"}


def run(command, **options):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **options)


# The interval bench must reach all four readings at fine 6, 7, 0 and 1 of the
# 16 wraps.
@pytest.mark.parametrize(
    "bench, source, least_checks, wrap_checks",
    [
        ("decoder_tb", "decoder", 40, None),
        ("decoder_sweep_tb", "decoder", 80000, None),
        ("decoder_interval_tb", "decoder", 10000, 256),
        ("outer_counter_tb", "outer_counter", 20, None),
    ],
)
def test_logic_bench(tmp_path, bench, source, least_checks, wrap_checks):
    image = tmp_path / f"{bench}.vvp"
    compiled = run(["iverilog", "-g2012", "-o", str(image), f"tests/logic/{bench}.sv", f"rtl/{source}.sv"])
    assert compiled.returncode == 0, compiled.stderr

    result = run(["vvp", "-n", str(image)])
    assert result.returncode == 0, result.stdout + result.stderr
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)

    counts = dict(re.findall(r"^(checks|failures|wrap_checks) = (\d+)$", result.stdout, re.M))
    assert counts.get("failures") == "0", result.stdout
    assert int(counts.get("checks", "0")) >= least_checks, result.stdout
    if wrap_checks is not None:
        assert counts.get("wrap_checks") == str(wrap_checks), result.stdout


@pytest.fixture(scope="module")
def built():
    result = run(["make", "-s", "rtl"])
    assert result.returncode == 0, result.stdout + result.stderr


# The synthesised netlist feeds the timed model, the routed one the d_cosim images.
@pytest.fixture(params=["build/rtl/tailtimer_logic.v", "build/flow/tailtimer_logic.v"])
def cells(request, built):
    text = (ROOT / request.param).read_text()
    found = [(kind, name, dict(PIN.findall(body))) for kind, name, body in CELL.findall(text)]
    assert found, f"no kit cells in {request.param}"
    return found


def driver(cells, net):
    """The cell that drives a net, looking through plain buffers and the flow's port buffers."""
    for kind, name, pins in cells:
        if any(pin in OUTPUTS and value == net for pin, value in pins.items()):
            if re.fullmatch(r"sky130_fd_sc_hd__(buf|clkbuf|clkdlybuf4s\d+)_\d+", kind):
                return driver(cells, pins["A"])
            return kind, name, pins
    return None


def test_delay_chain_is_kept_and_gated(cells):
    gates = [pins for kind, _, pins in cells if kind == "sky130_fd_sc_hd__and2b_1"]
    delays = [pins for kind, _, pins in cells if kind == "sky130_fd_sc_hd__dlygate4sd3_1"]
    assert len(delays) == CAPTURE_STAGES + READY_STAGES

    # Walk from done through each gate and its delay cell
    delay_outputs = {pins["X"] for pins in delays}
    heads = [pins for pins in gates if pins["B"] not in delay_outputs]
    assert len(heads) == 1, "the chain must start at exactly one gate"

    taps = []
    net = heads[0]["B"]
    while True:
        gate = [pins for pins in gates if pins["B"] == net]
        if not gate:
            break
        assert len(gate) == 1, f"{net} feeds more than one chain gate"
        assert gate[0]["A_N"] == "arm", "every chain stage must be cleared by arm"
        delay = [pins for pins in delays if pins["A"] == gate[0]["X"]]
        assert len(delay) == 1, f"gate output {gate[0]['X']} must feed one delay cell"
        net = delay[0]["X"]
        taps.append(net)
    assert len(taps) == CAPTURE_STAGES + READY_STAGES

    # Code register on capture, ready on the last tap
    capture = taps[CAPTURE_STAGES - 1]
    for bit in range(11):
        flop = driver(cells, f"code[{bit}]")
        assert flop is not None and flop[2].get("CLK") == capture, f"code[{bit}] is not registered on capture"
    flop = driver(cells, "ready")
    assert flop is not None and flop[2].get("CLK") == taps[-1], "ready must come from a flop on the last tap"


def cosim_bits(source, direction):
    """Signal name of each bit of the wrapper's digital_in or digital_out."""
    text = (ROOT / "rtl" / source).read_text()
    wrapper = text[text.index("module tailtimer_cosim"):]
    width = int(re.search(rf"\[(\d+):0\]\s+digital_{direction}\b", wrapper).group(1)) + 1
    # The image's wrapper passes the outputs on through core_out.
    vector = f"digital_{direction}"
    if direction == "out" and re.search(r"\bdigital_out\s*=\s*core_out\s*;", wrapper):
        vector = "core_out"
    bits = [None] * width
    for port, high, low in re.findall(rf"\.(\w+)\s*\({vector}\[(\d+)(?::(\d+))?\]\)", wrapper):
        high = int(high)
        low = int(low) if low else None
        if low is None:
            bits[high] = port
        else:
            for bit in range(low, high + 1):
                bits[bit] = f"{port}{bit - low}"
    assert None not in bits, f"digital_{direction} has unmapped bits"
    return bits


def spice_vectors():
    text = (ROOT / "spice" / "logic.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip() and not line.startswith("*")}
    bridge_in = re.findall(r"\[([^\]]*)\]", lines["abridge_in"])
    gates = re.findall(r"\[([^\]]*)\]", lines["alogic"])
    bridge_out = re.findall(r"\[([^\]]*)\]", lines["abridge_out"])
    return bridge_in, gates, bridge_out


# Synthesis reads the wrapper in the RTL, the d_cosim images take their own.
@pytest.mark.parametrize("source", ["tailtimer_logic.sv", "cosim_wrapper.sv"])
def test_bridge_order_matches_wrapper(source):
    bridge_in, gates, bridge_out = spice_vectors()
    analog_in = re.findall(r"%vd\((\w+) vss\)", bridge_in[0])
    analog_out = re.findall(r"%vd\((\w+) vss\)", bridge_out[1])
    assert [f"d_{name}" for name in analog_in] == bridge_in[1].split()
    assert gates[0].split() == bridge_in[1].split()
    assert gates[1].split() == bridge_out[0].split()
    assert [f"d_{name}" for name in analog_out] == bridge_out[0].split()

    # The shim gives the first node the top bit, and the wrapper's ports
    # carry the subcircuit's names (lp for lp0..lp7, q for q0..q7).
    for direction, nodes in (("in", analog_in), ("out", analog_out)):
        bits = cosim_bits(source, direction)
        assert len(nodes) == len(bits), f"digital_{direction} has {len(bits)} bits, the deck {len(nodes)} nodes"
        assert nodes == list(reversed(bits)), f"digital_{direction} order differs from the deck"
    assert "g" in analog_in
