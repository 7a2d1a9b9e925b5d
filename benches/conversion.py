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
PHASES = [f"xdut.xcore.p{k}" for k in range(8)]
SAMPLE = "xdut.xcore.xring.clk_a"
RUN = "xdut.xcore.run"
CODE = [f"code{bit}" for bit in range(11)]

# SDF corner of the logic image by process corner (tt, ss_cold and ff_hot,
# and the crossings). The flow's fast Liberty corner is -40 C, so ff_hot runs
# its gates colder than its transistors.
LOGIC_SDF = {"tt": "typical", "sf": "typical", "fs": "typical", "ss": "slow", "ff": "fast"}

PIN_EDGE = 100e-12
PIN_OHMS = 50
ARM_WIDTH = 2e-9
ARM_TO_START = 2e-9
# Ready comes about 9 ns after Stop with the typical SDF and about 18 ns
# with the slow one.
SETTLE = 24e-9
# A session of one conversion needs its code only once ready has risen, so it may end sooner at
# the faster logic corners: ready came 9.20, 17.62 and 6.46 ns after stop_q at tt, ss_cold and
# ff_hot (logic_smoke bench, see the logic document), and a late ready fails the readout.
SETTLE_BY_LOGIC = {"typical": 15e-9, "slow": 24e-9, "fast": 12e-9}


@dataclasses.dataclass
class Conversion:
    start: float
    stop: float
    arm: float
    read: float


def schedule(intervals, first_arm=1e-9, rest=1e-9, settle=SETTLE):
    """Pin times for back-to-back conversions, `rest` apart, each read `settle` after the later of
    its Start and Stop. Arm is high from time 0, so the operating point is cleared."""
    found, arm = [], first_arm
    for interval in intervals:
        start = arm + ARM_WIDTH + ARM_TO_START
        stop = start + interval
        read = max(start, stop) + settle
        found.append(Conversion(start, stop, arm, read))
        arm = read + rest
    return found


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def edges(times, vdd, high_first=False):
    """PWL text of a pin that toggles at each time with the pin edge."""
    level = vdd if high_first else 0.0
    points = [(0.0, level)]
    for time in times:
        other = 0.0 if level else vdd
        points += [(time, level), (time + PIN_EDGE, other)]
        level = other
    return pwl(points)


def pulses(times, width, vdd):
    return edges(sorted(t for time in times for t in (time, time + width)), vdd)


def logic_corner():
    """The SDF corner of the logic image at the process corner of the run."""
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    if process not in LOGIC_SDF:
        raise ngspice.SimulationError(f"no logic image for process {process}")
    return LOGIC_SDF[process]


def logic_image():
    image = ngspice.ROOT / "build" / "rtl" / f"tailtimer_logic_{logic_corner()}.vvp"
    if not image.is_file():
        raise ngspice.SimulationError(f"{image} is missing: run make rtl")
    return image


def single_settle():
    """Time from Stop to the read for a session of one conversion, at the corner's logic image."""
    return SETTLE_BY_LOGIC[logic_corner()]


def logic_model(folder, vcd=False):
    """The d_cosim model line with the corner's image, as a path from the run folder. With `vcd`
    the image dumps every gate pin to logic.vcd in the run folder."""
    image = logic_image()
    root = os.path.relpath(ngspice.ROOT, Path(folder).resolve())
    dump = ' "+vcd"' if vcd else ""
    return (f'.model logic_gates d_cosim simulation="ivlng" '
            f'sim_args=["{root}/{image.relative_to(ngspice.ROOT)}"{dump}] delay=10p')


def deck(conversions, vdd, folder, enable=None, extra="", more_starts=(), more_stops=(), trim_code=0,
         top="tailtimer", vcd=False):
    """The whole circuit with its pins driven through the pin source impedance. `top` is the
    subcircuit of the circuit, after any pins that it adds behind vss."""
    model = logic_model(folder, vcd)
    design = ngspice.inline(ngspice.ROOT / "spice" / "tailtimer.spice", folder)
    points = [(0.0, vdd)]
    for index, conversion in enumerate(conversions):
        if index:
            points += [(conversion.arm, 0.0), (conversion.arm + PIN_EDGE, vdd)]
        points += [(conversion.arm + ARM_WIDTH, vdd), (conversion.arm + ARM_WIDTH + PIN_EDGE, 0.0)]
    arm = pwl(points)
    start = pulses([c.start for c in conversions] + list(more_starts), 2e-9, vdd)
    stop = pulses([c.stop for c in conversions] + list(more_stops), 2e-9, vdd)
    enable = enable or f"dc {vdd}"
    return f"""* tailtimer whole circuit
{ngspice.header()}
.include {STD_CELLS}
{design}
{model}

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
{chr(10).join(f"vtrim{bit} trim{bit} 0 dc {vdd * ((int(trim_code) >> bit) & 1):g}" for bit in range(5))}

xdut start stop arm enable trim0 trim1 trim2 trim3 trim4
+ {' '.join(CODE)} ready vdd 0 {top}

* host load on the outputs
{chr(10).join(f"cload{bit} code{bit} 0 10f" for bit in range(11))}
cload_ready ready 0 10f
{extra}
.end
"""


APERTURE_RUNS = 10
# Largest time step of a latch decision run. The print step of 2 ps alone would cap it at 2 ps;
# against that cap, 20 ps moved the eight flip times of the model's latch deck by at most 1.0 ps,
# and by at most 0.9 ps against the latch clock, at tt and ss_cold (tt sample 4 and ss_cold
# sample 1 of the CI run of 7c45f2c), and took about a quarter of the time. The edges' own
# truncation error still sets the step through each decision.
LATCH_MAX_STEP = "20p"


def sampler(name, phases, sample):
    """The ring core as a sampler: its stages frozen and starved, its eight phase nodes and its
    sample node driven by the given nodes, so the latches see the phases through the buffers'
    first stages and their clock through the copy of one, as in a conversion."""
    outputs = " ".join(f"{name}_lp{k}" for k in range(8)) + " " + " ".join(f"{name}_ln{k}" for k in range(8))
    loads = "\n".join(f"c{name}_{side}{k} {name}_{side}{k} 0 6f" for side in ("lp", "ln") for k in range(8))
    return f"""x{name} 0 vdd 0 vdd 0 vdd {sample} {" ".join(phases)} {name}_clk0 {name}_clk4
+ {outputs} vdd 0 ring_core
c{name}_clk0 {name}_clk0 0 12f
c{name}_clk4 {name}_clk4 0 12f
{loads}
"""


def ring_ramp(name, node, low, high, cross, rising=True):
    """A PWL source on node: a ring-like edge from low to high (or back) in 300 ps, centred on
    the parameter or value `cross`."""
    first, last = (low, high) if rising else (high, low)
    return (f"v{name} {node} 0 pwl(0 {first:.4f} {{{cross} - 150p}} {first:.4f} "
            f"{{{cross} + 150p}} {last:.4f})")


def aperture_circuit(vdd):
    """Latch 0 of a sampler, its phase pair p0 and p4 crossing at t_cross, the other phases
    resting, and its clock from a ring-like rising edge on the sample node, like the replica's.
    The phases swing from about 8% to 89% of the supply in 300 ps (bench convert at typical);
    full-swing 150 ps ramps put the decision about 30 ps early."""
    low, high = 0.08 * vdd, 0.89 * vdd
    phases = [f"phase{k}" for k in range(8)]
    rest = "\n".join(f"vphase{k} phase{k} 0 {low if k < 4 else high:.4f}" for k in (1, 2, 3, 5, 6, 7))
    return f"""* latch aperture
{ngspice.header()}
.include {STD_CELLS}
.include {ngspice.ROOT}/spice/front_end.spice
.param t_cross = 1.2n
vsupply vdd 0 dc {vdd}
{ring_ramp("sample", "sample", low, high, "1.15n")}
{ring_ramp("positive", "phase0", low, high, "t_cross")}
{ring_ramp("negative", "phase4", low, high, "t_cross", rising=False)}
{rest}
{sampler("core", phases, "sample")}
{trim.SOLVER}
.end
"""


def aperture_control(path):
    """Bisection on t_cross for the instant at which the latch decision flips, against the
    latch clock's half-supply crossing. Leaves the aperture in seconds in $latch_aperture.
    Every tran starts a new plot, so the search keeps its state in variables, not vectors."""
    lines = [
        f"source {path}",
        "set ap_low = 0.9e-9",
        "set ap_high = 1.5e-9",
        f"repeat {APERTURE_RUNS}",
        "  let ap_mid = 0.5*($ap_low + $ap_high)",
        "  set ap_middle = \"$&ap_mid\"",
        "  alterparam t_cross = $ap_middle",
        "  reset",
        f"  tran 2p 2.2n 0 {LATCH_MAX_STEP}",
        "  let ap_out = v(core_ln0)[length(v(core_ln0)) - 1]",
        "  let ap_half = 0.5*v(vdd)[0]",
        "  if ap_out < ap_half",
        "    set ap_low = $ap_middle",
        "  else",
        "    set ap_high = $ap_middle",
        "  end",
        "end",
        "let ap_half = 0.5*v(vdd)[0]",
        "meas tran ap_clock when v(xcore.clk_a)=$&ap_half rise=1",
        "let ap_value = 0.5*($ap_low + $ap_high) - ap_clock",
        "let ap_ps = ap_value*1e12",
        "echo \"latch_aperture_ps = $&ap_ps\"",
        "set latch_aperture = \"$&ap_value\"",
    ]
    return "\n".join(lines)


def session_deck(vdd, after):
    """The trim search deck, with the found code put on the trim pins and the lines of `after` run next."""
    search = trim.deck(ngspice.header())
    pins = ["echo \"trim_code = $&trim_found\"", "echo \"trim_step_ps = $&trim_found_ps\""]
    for bit in range(5):
        pins += [f"let trim_bit = floor(trim_found/{2 ** bit}) - 2*floor(trim_found/{2 ** (bit + 1)})",
                 f"let trim_volts = trim_bit*{vdd}",
                 f"set trim_v{bit} = \"$&trim_volts\""]
    if ".endc" not in search:
        raise ngspice.SimulationError("the trim deck has no control section")
    head, tail = search.rsplit(".endc", 1)
    body = ["if trim_found >= 0", *pins, *after.strip().splitlines(), "end"]
    return head + "\n".join(body) + "\n.endc" + tail


def trim_values(text, name):
    """The trim code, its step and the latch aperture that a search run printed, in seconds too."""
    values = ngspice.figures(text)
    if values.get("trim_code", -1) < 0:
        raise ngspice.SimulationError(f"{name}: the trim search found no code")
    if "latch_aperture_ps" not in values:
        raise ngspice.SimulationError(f"{name}: the latch aperture was not measured")
    values["aperture"] = values["latch_aperture_ps"] * 1e-12
    values["step"] = values["trim_step_ps"] * 1e-12
    return values


def session(name, conversions, vdd, end=None, enable=None, extra="", saves=(), more_starts=(), more_stops=(), step=10e-12,
            known=None, currents=(), top="tailtimer", vcd=False, folder=None, max_step=None):
    """Trim search, then one transient of the whole circuit. Returns the trim result and the waveform table.

    With `known`, the values of an earlier session of the same bench at the same corner, the
    search and the aperture are not run again and the whole circuit takes that trim code.
    `currents` names voltage sources of `extra` whose currents go into the table under their names.
    `folder` gives sessions that run side by side a folder each. `max_step` lets the whole-circuit
    transient take steps longer than its print step `step`, which otherwise caps them.
    """
    folder = Path(folder) if folder else ngspice.run_folder(name)
    folder.mkdir(parents=True, exist_ok=True)
    end = end or conversions[-1].read + 1e-9
    nodes = [*PHASES, SAMPLE, RUN, *CODE, "ready", *saves]
    vectors = " ".join([*(f"v({node})" for node in nodes), *(f"i({source})" for source in currents)])
    columns = [*nodes, *currents, "supply"]
    longest = f" 0 {max_step:.3e}" if max_step else ""
    circuit = dict(enable=enable, extra=extra, more_starts=more_starts, more_stops=more_stops, top=top, vcd=vcd)
    if known is not None:
        text = deck(conversions, vdd, folder, trim_code=known["trim_code"], **circuit)
        run = f"""
.control
set num_threads=1
save {vectors} i(vsupply)
tran {step:.3e} {end:.6e}{longest}
wrdata waves.txt {vectors} i(vsupply)
echo "whole_circuit_done = 1"
.endc
.end
"""
        text = ngspice.run(text.rsplit(".end", 1)[0] + run, folder, name)
        if ngspice.figures(text).get("whole_circuit_done") != 1:
            raise ngspice.SimulationError(f"{name}: the whole-circuit transient did not finish")
        return dict(known), readout.read_table(folder / "waves.txt", columns)

    whole = folder / "whole.cir"
    latch = folder / "aperture.cir"
    latch.write_text(aperture_circuit(vdd))
    whole.write_text(deck(conversions, vdd, folder, **circuit))
    control = aperture_control(latch) + f"""
source {whole}
alter vtrim0 dc = $trim_v0
alter vtrim1 dc = $trim_v1
alter vtrim2 dc = $trim_v2
alter vtrim3 dc = $trim_v3
alter vtrim4 dc = $trim_v4
save {vectors} i(vsupply)
tran {step:.3e} {end:.6e}{longest}
wrdata waves.txt {vectors} i(vsupply)
echo "whole_circuit_done = 1"
"""
    text = ngspice.run(session_deck(vdd, control), folder, name)
    values = trim_values(text, name)
    if values.get("whole_circuit_done") != 1:
        raise ngspice.SimulationError(f"{name}: the whole-circuit transient did not finish")
    table = readout.read_table(folder / "waves.txt", columns)
    return values, table


def calibrate(name, vdd):
    """The trim search and the latch aperture alone, for a bench whose sessions take them as known."""
    folder = ngspice.run_folder(name)
    latch = folder / "aperture.cir"
    latch.write_text(aperture_circuit(vdd))
    text = ngspice.run(session_deck(vdd, aperture_control(latch)), folder, name)
    values = trim_values(text, name)
    return values


def after_stop(times, conversion):
    """The times that belong to this conversion's Stop: from 1 ns before the earlier of Start and
    Stop to the read, since an overflow sets the Stop flop long before a late Stop."""
    return [t for t in times if min(conversion.start, conversion.stop) - 1e-9 < t < conversion.read]


def conversion_result(table, conversion, vdd, aperture=0.0):
    """(code, expected) of one conversion: the code read on the pins, and the ring's own steps before
    the latches decide (their clock's crossing plus their aperture)."""
    time = table["time"]
    at = min(range(len(time)), key=lambda index: abs(time[index] - conversion.read))
    if table["ready"][at] < 0.5 * vdd:
        raise readout.MeasureError(f"ready is low at {conversion.read * 1e9:.2f} ns")
    code = readout.read_code([table[bit][at] for bit in CODE], vdd)
    samples = after_stop(readout.crossings(time, table[SAMPLE], 0.5 * vdd), conversion)
    if not samples:
        raise readout.MeasureError(f"no latch clock after the Stop at {conversion.stop * 1e9:.2f} ns")
    sample = samples[0] + aperture
    phases = [table[node] for node in PHASES]
    events = readout.ring_events(time, phases, conversion.start, sample)
    return code, len(events), sample, events


def release(table, conversion, vdd):
    """The rise of `run` that belongs to this conversion's Start."""
    rises = [t for t in readout.crossings(table["time"], table[RUN], 0.5 * vdd) if conversion.start < t < conversion.read]
    if not rises:
        raise readout.MeasureError(f"run never rose after the Start at {conversion.start * 1e9:.2f} ns")
    return rises[0]


def ring_position(table, conversion, sample, vdd, step):
    """The ring's position in steps at this conversion's sample, counted on its own crossings."""
    events = readout.ring_events(table["time"], [table[node] for node in PHASES], conversion.start, conversion.read)
    return readout.position(events, release(table, conversion, vdd), sample, step)


def ring_step(table, conversion, sample, vdd, settle=20e-9):
    """The step this conversion ran at, from its settled P0 rises before the sample."""
    rises = readout.crossings(table["time"], table[PHASES[0]], 0.5 * vdd)
    return readout.settled_step(rises, conversion.start + settle, sample)


def errors(table, conversions, vdd, values, zero=0):
    """Each conversion's code error against the ring's own steps and against the interval,
    the reference of the latter taken from conversion `zero`, which must be a zero-interval one."""
    if abs(conversions[zero].stop - conversions[zero].start) > 1e-15:
        raise readout.MeasureError("the reference conversion has a nonzero interval")
    results = [conversion_result(table, one, vdd, values["aperture"]) for one in conversions]
    zero_position = ring_position(table, conversions[zero], results[zero][2], vdd, values["step"])
    found = []
    for one, (code, expected, sample, _) in zip(conversions, results):
        interval = one.stop - one.start
        found.append({
            "code": code,
            "expected": expected,
            "sample": sample,
            "ring": readout.ring_error(code, expected),
            "interval": readout.interval_error(code, zero_position, interval, values["step"]),
        })
    return zero_position, found


def worst(found):
    """The worse of the two errors over the given conversions, and each kind's worst."""
    if not found:
        raise readout.MeasureError("no conversion to judge")
    ring = max(abs(one["ring"]) for one in found)
    interval = max(abs(one["interval"]) for one in found)
    return max(ring, interval), ring, interval


def freeze_time(table, conversion, vdd):
    """The fall of `run` that ends this conversion."""
    falls = after_stop(readout.crossings(table["time"], table[RUN], 0.5 * vdd, rising=False), conversion)
    if not falls:
        raise readout.MeasureError(f"run never fell after the Stop at {conversion.stop * 1e9:.2f} ns")
    return falls[0]


def freeze_lag(table, conversion, sample, vdd, step):
    """Steps from the latches' decision to the ring's freeze (run falling) after this Stop."""
    return (freeze_time(table, conversion, vdd) - sample) / step
