"""Whole-circuit conversions: pin stimulus, one ngspice session, and the readout of each conversion.

Each session first runs the ring's trim search (ring with its real loads, bias and DAC) and then
sources the whole circuit, with the found code on the trim pins, for exactly one transient.
The logic runs in Icarus through d_cosim, which does not come back after a reset, so a
session never runs the whole circuit twice.
"""

import dataclasses
import os
from pathlib import Path

import ngspice
import readout
import trim

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STD_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["delay_cell", "phase_buffer", "sa_latch", "tspc_dff", "edge_capture", "bias_core", "trim_dac"]

PHASES = [f"xdut.xcore.p{k}" for k in range(8)]
SAMPLE = "xdut.xcore.xsampler.clk_a"
CODE = [f"code{bit}" for bit in range(11)]
IMAGE = ngspice.ROOT / "build" / "rtl" / "tailtimer_logic.vvp"

PIN_EDGE = 100e-12
PIN_OHMS = 50
ARM_WIDTH = 2e-9
ARM_TO_START = 2e-9
SETTLE = 8e-9


@dataclasses.dataclass
class Conversion:
    start: float
    stop: float
    arm: float
    read: float

    @property
    def interval(self):
        return self.stop - self.start


def schedule(intervals, first_arm=1e-9):
    """Pin times for back-to-back conversions. Arm is high from time 0, so the operating point is cleared."""
    found, arm = [], first_arm
    for interval in intervals:
        start = arm + ARM_WIDTH + ARM_TO_START
        stop = start + interval
        read = max(start, stop) + SETTLE
        found.append(Conversion(start, stop, arm, read))
        arm = read + 1e-9
    return found


def edges(times, vdd, high_first=False):
    """PWL text of a pin that toggles at each time with the pin edge."""
    level = vdd if high_first else 0.0
    points = [(0.0, level)]
    for time in times:
        other = 0.0 if level else vdd
        points += [(time, level), (time + PIN_EDGE, other)]
        level = other
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def pulses(times, width, vdd):
    return edges(sorted(t for time in times for t in (time, time + width)), vdd)


def deck(conversions, vdd, folder, enable=None, end=None, extra="", more_starts=(), more_stops=()):
    """The whole circuit with its pins driven through the pin source impedance."""
    if not IMAGE.is_file():
        raise ngspice.SimulationError(f"{IMAGE} is missing: run make rtl")
    design = ngspice.inline(ngspice.ROOT / "spice" / "tailtimer.spice", folder)
    end = end or conversions[-1].read + 1e-9
    points = [(0.0, vdd)]
    for index, conversion in enumerate(conversions):
        if index:
            points += [(conversion.arm, 0.0), (conversion.arm + PIN_EDGE, vdd)]
        points += [(conversion.arm + ARM_WIDTH, vdd), (conversion.arm + ARM_WIDTH + PIN_EDGE, 0.0)]
    arm = "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"
    start = pulses([c.start for c in conversions] + list(more_starts), 2e-9, vdd)
    stop = pulses([c.stop for c in conversions] + list(more_stops), 2e-9, vdd)
    enable = enable or f"dc {vdd}"
    return f"""* tailtimer whole circuit
{ngspice.header()}
.include {STD_CELLS}
{design}

.options klu

vsupply vdd 0 dc {vdd}

* pins, each driven through 50 ohm with a 100 ps edge
venable enable_pin 0 {enable}
varm arm_pin 0 {arm}
vstart start_pin 0 {start}
vstop stop_pin 0 {stop}
renable enable_pin enable {PIN_OHMS}
rarm arm_pin arm {PIN_OHMS}
rstart start_pin start {PIN_OHMS}
rstop stop_pin stop {PIN_OHMS}
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0

xdut start stop arm enable trim0 trim1 trim2 trim3 trim4
+ {' '.join(CODE)} ready vdd 0 tailtimer

* host load on the outputs
{chr(10).join(f"cload{bit} code{bit} 0 10f" for bit in range(11))}
cload_ready ready 0 10f
{extra}
.end
"""


def session_deck(vdd, after):
    """The trim search deck, with the found code put on the trim pins and the lines of `after` run next."""
    search = trim.deck(ngspice.header())
    pins = ["echo \"trim_code = $&trim_found\""]
    for bit in range(5):
        pins += [f"let trim_bit = floor(trim_found/{2 ** bit}) - 2*floor(trim_found/{2 ** (bit + 1)})",
                 f"let trim_volts = trim_bit*{vdd}",
                 f"set trim_v{bit} = \"$&trim_volts\""]
    if ".endc" not in search:
        raise ngspice.SimulationError("the trim deck has no control section")
    head, tail = search.rsplit(".endc", 1)
    body = ["if trim_found >= 0", *pins, *after.strip().splitlines(), "end"]
    return head + "\n".join(body) + "\n.endc" + tail


def session(name, conversions, vdd, end=None, enable=None, extra="", saves=(), more_starts=(), more_stops=()):
    """Trim search, then one transient of the whole circuit. Returns the trim result and the waveform table."""
    folder = ngspice.run_folder(name)
    end = end or conversions[-1].read + 1e-9
    whole = folder / "whole.cir"
    whole.write_text(deck(conversions, vdd, folder, enable=enable, end=end, extra=extra, more_starts=more_starts, more_stops=more_stops))
    nodes = [*PHASES, SAMPLE, *CODE, "ready", *saves]
    vectors = " ".join(f"v({node})" for node in nodes)
    control = f"""
source {whole}
alter vtrim0 dc = $trim_v0
alter vtrim1 dc = $trim_v1
alter vtrim2 dc = $trim_v2
alter vtrim3 dc = $trim_v3
alter vtrim4 dc = $trim_v4
save {vectors} i(vsupply)
tran 10p {end:.6e}
wrdata waves.txt {vectors} i(vsupply)
echo "whole_circuit_done = 1"
"""
    text = ngspice.run(session_deck(vdd, control), folder, name)
    values = ngspice.figures(text)
    if values.get("trim_code", -1) < 0:
        raise ngspice.SimulationError(f"{name}: the trim search found no code")
    if values.get("whole_circuit_done") != 1:
        raise ngspice.SimulationError(f"{name}: the whole-circuit transient did not finish")
    table = readout.read_table(folder / "waves.txt", [*nodes, "supply"])
    return values, table


def conversion_result(table, conversion, vdd):
    """(code, expected) of one conversion: the code read on the pins, and the ring's own steps before the sample."""
    time = table["time"]
    at = min(range(len(time)), key=lambda index: abs(time[index] - conversion.read))
    if table["ready"][at] < 0.5 * vdd:
        raise readout.MeasureError(f"ready is low at {conversion.read * 1e9:.2f} ns")
    code = readout.read_code([table[bit][at] for bit in CODE], vdd)
    samples = [t for t in readout.crossings(time, table[SAMPLE], 0.5 * vdd) if conversion.stop - 1e-9 < t < conversion.read]
    if not samples:
        raise readout.MeasureError(f"no latch clock after the Stop at {conversion.stop * 1e9:.2f} ns")
    sample = samples[0]
    phases = [table[node] for node in PHASES]
    events = readout.ring_events(time, phases, conversion.start, sample)
    return code, len(events), sample, events
