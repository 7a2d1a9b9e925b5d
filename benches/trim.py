#!/usr/bin/env python3
"""Ring trim search: the code whose step is nearest 204 ps, and the ring's start after release."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import readout  # noqa: E402

TARGET_PS = 204.0
RELEASE_NS = 1.5
SETTLE_NS = 20.0
STOP_NS = 40.0
TIME_STEP_PS = 20
CODES = 32
LINE_HZ = 1e6
FIRST_ROUND = 8
# runs of the trim search at most, and of those the ones that may interpolate
SEARCH_RUNS = 10
INTERPOLATED_RUNS = 6
PHASES = 8

# starving devices of the delay cell (W, L, fingers), copied onto the lines in the line deck
STARVING_N = (11.2, 1.5, 2)
STARVING_P = (56, 1.5, 4)

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class MeasureError(ValueError):
    pass


def search_control(phase="p0", supply="vdd", stop_ns=STOP_NS, settle_ns=SETTLE_NS,
                   target_ps=TARGET_PS, waves=False, time_step_ps=TIME_STEP_PS, run=None, line_nodes=None,
                   phase_nodes=None):
    """The .control lines of the trim search, for a deck with `.param trim_code`.

    `phase` is the P0 node as the deck sees it (xcore.xring.p0 in a whole circuit). The search
    leaves the chosen code in the vector trim_found and its step in trim_found_ps. With `waves`,
    each run writes P0 to trim_wave_CODE, with `run` (a node) also that node to trim_run_CODE,
    with `line_nodes` (two nodes) those to trim_lines_CODE, and with `phase_nodes` (P0 to P7)
    all eight phases to trim_phases_CODE.
    """
    node = f"v({phase})"
    lines = [
        f"let trim_steps = vector({CODES})*0",
        "let trim_lo = 0",
        f"let trim_hi = {CODES - 1}",
        "let trim_pass = 0",
    ]

    # one run at trim_code_next, its step kept in trim_steps (0 when the ring did not settle)
    probe = [
        "alterparam trim_code = $&trim_code_next",
        "reset",
        f"tran {time_step_ps}p {stop_ns}n",
        f"let trim_vhalf = 0.5*v({supply})[0]",
        "let trim_t1 = -1",
        "let trim_t2 = -1",
        "let trim_tn = -1",
        f"meas tran trim_t1 when {node}=$&trim_vhalf rise=1 td={settle_ns}n",
        f"meas tran trim_t2 when {node}=$&trim_vhalf rise=2 td={settle_ns}n",
        f"meas tran trim_tn when {node}=$&trim_vhalf rise=last",
        "let trim_step = 0",
        "if trim_t1 > 0 and trim_t2 > trim_t1 and trim_tn > trim_t2",
        "  let trim_periods = floor((trim_tn - trim_t1)/(trim_t2 - trim_t1) + 0.5)",
        "  let trim_step = 1e12*(trim_tn - trim_t1)/trim_periods/8",
        "end",
        "let trim_steps[$&trim_code_next] = trim_step",
        "echo trim_run $&trim_code_next $&trim_step",
    ]
    if waves:
        probe += [
            "set trim_wave = trim_wave_$&trim_code_next",
            f"wrdata $trim_wave {node}",
        ]
        if run:
            probe += [
                "set trim_run = trim_run_$&trim_code_next",
                f"wrdata $trim_run v({run})",
            ]
        if line_nodes:
            probe += [
                "set trim_lines = trim_lines_$&trim_code_next",
                f"wrdata $trim_lines v({line_nodes[0]}) v({line_nodes[1]})",
            ]
        if phase_nodes:
            probe += [
                "set trim_phases = trim_phases_$&trim_code_next",
                "wrdata $trim_phases " + " ".join(f"v({node})" for node in phase_nodes),
            ]

    # Search for the boundary. The step falls as the code rises, so lo keeps the side at or above
    # the target. Until both ends of the bracket have run, the next code halves it (15 first).
    # Then the ring's frequency, which the DAC's current moves nearly in proportion to the code,
    # is taken as linear between the two ends, and the next code is the one at or below the
    # target's frequency, kept inside the bracket: on the steps that the halving search found at
    # tt, ss_cold and ff_hot, that closes the bracket in four, three and four runs, against five.
    # After INTERPOLATED_RUNS runs the search only halves, so a curved step cannot keep it going.
    lines += [f"while trim_hi - trim_lo > 1 and trim_pass < {SEARCH_RUNS}",
              f"  if trim_pass < {INTERPOLATED_RUNS} and trim_steps[$&trim_lo] > 0 and trim_steps[$&trim_hi] > 0",
              "    let trim_f_lo = 1/trim_steps[$&trim_lo]",
              "    let trim_f_hi = 1/trim_steps[$&trim_hi]",
              f"    let trim_guess = trim_lo + (1/{target_ps} - trim_f_lo)/(trim_f_hi - trim_f_lo)*(trim_hi - trim_lo)",
              "    let trim_code_next = floor(trim_guess)",
              "    if trim_code_next < trim_lo + 1",
              "      let trim_code_next = trim_lo + 1",
              "    end",
              "    if trim_code_next > trim_hi - 1",
              "      let trim_code_next = trim_hi - 1",
              "    end",
              "  else",
              "    let trim_code_next = floor((trim_lo + trim_hi)/2)",
              "  end"]
    lines += ["  " + line for line in probe]
    lines += [
        "  if trim_step = 0",
        "    let trim_pass = 99",
        f"  else",
        f"    if trim_step >= {target_ps}",
        "      let trim_lo = trim_code_next",
        "    else",
        "      let trim_hi = trim_code_next",
        "    end",
        "  end",
        "  let trim_pass = trim_pass + 1",
        "end",
    ]

    # An end code is only assumed by the search, so run it when the boundary lands there.
    for end in ("trim_lo", "trim_hi"):
        lines += [f"if trim_pass < 99 and trim_steps[$&{end}] = 0",
                  f"  let trim_code_next = {end}"]
        lines += ["  " + line for line in probe]
        lines += ["end"]

    lines += [
        "let trim_found = -1",
        "let trim_found_ps = 0",
        "let trim_lo_ps = trim_steps[$&trim_lo]",
        "let trim_hi_ps = trim_steps[$&trim_hi]",
        "if trim_lo_ps > 0 and trim_hi_ps > 0",
        f"  if abs(trim_lo_ps - {target_ps}) <= abs(trim_hi_ps - {target_ps})",
        "    let trim_found = trim_lo",
        "  else",
        "    let trim_found = trim_hi",
        "  end",
        "  let trim_found_ps = trim_steps[$&trim_found]",
        "end",
        "echo trim_found $&trim_found $&trim_found_ps",
    ]
    return lines


def trim_pins(code=16, prefix="trim"):
    """Deck lines that drive pins PREFIX0..PREFIX4 through 50 ohm from `.param trim_code`."""
    lines = [f".param trim_code = {code}"]
    for k in range(5):
        lines.append(f".param trim_bit{k} = {{floor(trim_code/{2**k}) - 2*floor(trim_code/{2**(k + 1)})}}")
    for k in range(5):
        lines.append(f"v{prefix}{k} {prefix}{k}_src 0 {{vdd*trim_bit{k}}}")
        lines.append(f"r{prefix}{k} {prefix}{k}_src {prefix}{k} 50")
    return lines


LOGIC_INPUT = "4f"
LOGIC_INPUTS = [f"lp{k}" for k in range(8)] + [f"ln{k}" for k in range(8)] + \
    [f"q{k}" for k in range(8)] + ["h", "g", "stop_q"]


def core_lines(prefix="xcore", code=16):
    """The analog core exactly as it converts, its pins driven through 50 ohm and its logic
    inputs and outputs stood in for by standard cells and the logic's input loads, the trim pins
    at `code` until a search alters it."""
    latches = " ".join(f"lp{k}" for k in range(8)) + " " + " ".join(f"ln{k}" for k in range(8))
    loads = "\n".join(f"cin_{node} {node} 0 {LOGIC_INPUT}" for node in LOGIC_INPUTS)
    return f"""vdd vdd 0 {{vdd}}

* static pins
venable enable_src 0 {{vdd}}
renable enable_src enable 50
{chr(10).join(trim_pins(code))}

* arm ends at 0.5 ns, Start at the release time, Stop only where stop_at is set
.param stop_at = 1
.param release_at = {RELEASE_NS}n
varm arm_src 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.6n 0)
rarm arm_src arm 50
vstart start_src 0 pwl(0 0 {{release_at}} 0 {{release_at + 100p}} {{vdd}})
rstart start_src start 50
vstop stop_src 0 pwl(0 0 {{stop_at}} 0 {{stop_at + 100p}} {{vdd}})
rstop stop_src stop 50

* logic outputs: armed follows arm, no overflow
xarmed arm 0 0 vdd vdd armed sky130_fd_sc_hd__inv_2
xovf vdd 0 0 vdd vdd ovf sky130_fd_sc_hd__inv_2

{prefix} start stop arm enable armed ovf trim0 trim1 trim2 trim3 trim4
+ {latches}
+ q0 q1 q2 q3 q4 q5 q6 q7 h g stop_q vdd 0 tdc_core

* logic input loads
{loads}
"""


# On tt mismatch sample 4 the kit's sparse solver failed the direct Newton step of this circuit's
# operating point and fell back on gmin stepping, 20 s a run; KLU found the same point in 2 s,
# and a 24 ns trim run took 44 s against 78 s with the same P0 rises to seven digits. On the
# nominal tt corner a 40 ns run at code 9 took 82 s against 98 s, with the same P0 rises.
SOLVER = ".options klu"


def core_deck(header, title, control, code=16):
    """A deck of the analog core in its converting state (core_lines, trim pins at `code`), with
    the kit's standard cells and the blocks' netlists included, and `control` (lines) as its
    .control section."""
    root = ngspice.ROOT
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    body = "\n".join(control)
    return f"""* {title}
{header}
.include {pdk}/{STANDARD_CELLS}
.include {root}/spice/tdc_core.spice
.include {root}/spice/front_end.spice
.include {root}/spice/inner_counter.spice

{core_lines(code=code)}
{SOLVER}

.control
{body}
.endc
.end
"""


def deck(header, stop_ns=STOP_NS, settle_ns=SETTLE_NS, phases=False):
    phase_nodes = [f"xcore.p{k}" for k in range(PHASES)] if phases else None
    control = search_control(phase="xcore.p0", waves=True, run="xcore.run", stop_ns=stop_ns,
                             settle_ns=settle_ns, line_nodes=("xcore.vbn", "xcore.vbp"),
                             phase_nodes=phase_nodes)
    saved = ["xcore.p0", "xcore.run", "xcore.vbn", "xcore.vbp"]
    if phases:
        saved += [f"xcore.p{k}" for k in range(1, PHASES)]
    return core_deck(header, "trim search on the analog core in its converting state",
                     ["set num_threads=1", f"save {' '.join(saved)}", *control])


def rising_edges(times, values, level):
    """Times where values cross level going up, by linear interpolation."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or ragged")
    edges = []
    for k in range(1, len(times)):
        if times[k] <= times[k - 1]:
            raise MeasureError(f"time does not increase at row {k}")
        if values[k - 1] < level <= values[k]:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            edges.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return edges


def settled_step(edges, settle):
    """Step from the whole periods after settle: (last - first) / periods / 8."""
    late = [t for t in edges if t > settle]
    if len(late) < 3:
        raise MeasureError(f"only {len(late)} edges after {settle}")
    return (late[-1] - late[0]) / (len(late) - 1) / 8


def fit_line(late, settle):
    """Least-squares line through (edge number, time) pairs: mean number, mean time, slope."""
    if len(late) < 3:
        raise MeasureError(f"only {len(late)} edges after {settle}")
    count = len(late)
    mean_n = sum(n for n, _ in late) / count
    mean_t = sum(t for _, t in late) / count
    slope = (sum((n - mean_n) * (t - mean_t) for n, t in late)
             / sum((n - mean_n) ** 2 for n, _ in late))
    return mean_n, mean_t, slope


def release_error(edges, settle):
    """Largest distance of an edge before settle from the line fitted to the edges after it."""
    early = [(n, t) for n, t in enumerate(edges) if t <= settle]
    late = [(n, t) for n, t in enumerate(edges) if t > settle]
    if not early:
        raise MeasureError("no edge before the settling time")
    mean_n, mean_t, slope = fit_line(late, settle)
    return max(abs(t - (mean_t + slope * (n - mean_n))) for n, t in early)


def release_time(times, values, level):
    """The one time where `run` rises through level."""
    edges = rising_edges(times, values, level)
    if len(edges) != 1:
        raise MeasureError(f"run rises {len(edges)} times, expected once")
    return edges[0]


def start_delay(edges, release, settle):
    """Intercept at n = 0 of the line fitted to the settled P0 edges, less the release time.

    P0 is high in the preset state, so its first rise after release is step event 8, edge n = 1.
    A ring that starts at full speed has the intercept at the release itself.
    """
    after = [t for t in edges if t > release]
    late = [(n, t) for n, t in enumerate(after, start=1) if t > settle]
    mean_n, mean_t, slope = fit_line(late, settle)
    return mean_t - slope * mean_n - release


def step_events(times, phases, release):
    """Crossings of every phase pair (Pk against Pk+4) after release, in time order."""
    if len(phases) != PHASES:
        raise MeasureError(f"{len(phases)} phases, expected {PHASES}")
    return readout.ring_events(times, phases, release, times[-1])


def first_round_ratio(events, step):
    """Longest of the steps between the first FIRST_ROUND step events, over the settled step.

    The step that ends at the first event is left to the start delay, since it begins at the
    release itself.
    """
    if step <= 0:
        raise MeasureError(f"settled step {step} s")
    if len(events) < FIRST_ROUND:
        raise MeasureError(f"only {len(events)} step events after release")
    first = events[:FIRST_ROUND]
    return max(later - earlier for earlier, later in zip(first, first[1:])) / step


def read_columns(path, count):
    """wrdata output of `count` vectors: the time and each vector's values."""
    times, columns = [], [[] for _ in range(count)]
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise MeasureError(f"{path}: expected {2 * count} columns, got {len(words)}")
        times.append(float(words[0]))
        for index in range(count):
            columns[index].append(float(words[2 * index + 1]))
    return times, columns


def starving_copy(name, line, width, length, fingers):
    """One starving device with its gate on `line` and the rest tied to its own rail."""
    if line == "vbn":
        device, rail = "sky130_fd_pr__nfet_01v8_lvt", "0"
    else:
        device, rail = "sky130_fd_pr__pfet_01v8_lvt", "vdd"
    drain = (fingers + 1) // 2 * width / fingers
    source = (fingers + 2) // 2 * width / fingers
    return (f"{name} {rail} {line} {rail} {rail} {device} L={length} W={width} nf={fingers} "
            f"ad={drain * 0.29:g} as={source * 0.29:g} "
            f"pd={2 * ((fingers + 1) // 2) * (width / fingers + 0.29):g} "
            f"ps={2 * ((fingers + 2) // 2) * (width / fingers + 0.29):g}")


def line_deck(header, code):
    """Bias, DAC and line filter at the code with the ring's starving gates on each line, and an
    ac current into each line in turn: the line capacitance is Im(i/v)/w."""
    gates = []
    for k in range(12):
        gates.append(starving_copy(f"xgn{k}", "vbn", *STARVING_N))
        gates.append(starving_copy(f"xgp{k}", "vbp", *STARVING_P))
    pins = "\n".join(f"vtrim{k} trim{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(5))
    return f"""* line capacitance at the operating point
{header}

vdd vdd 0 {{vdd}}
venable enable 0 {{vdd}}
{pins}
xbias enable vbias d1 d1 vdd 0 bias_core
xdac enable trim0 trim1 trim2 trim3 trim4 vbias vbn_diode vbp_diode vdd 0 trim_dac
xfilter enable vbias vbn_diode vbp_diode vbn vbp vdd 0 bias_filter
{chr(10).join(gates)}
iacn 0 vbn dc 0 ac 1
iacp 0 vbp dc 0 ac 0

.control
set num_threads=1
ac lin 1 {LINE_HZ} {LINE_HZ}
let line_n = imag(1/v(vbn))/(2*pi*{LINE_HZ})
alter iacn acmag=0
alter iacp acmag=1
ac lin 1 {LINE_HZ} {LINE_HZ}
let line_p = imag(1/v(vbp))/(2*pi*{LINE_HZ})
echo "line_capacitance_vbn = $&ac1.line_n"
echo "line_capacitance_vbp = $&line_p"
.endc
.end
"""


def mean_between(times, values, start, stop):
    """Time average of a sampled waveform from start to stop, with linear interpolation."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or ragged")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start} to {stop} s lies outside the waveform")

    def at(t):
        for k in range(1, len(times)):
            if times[k] >= t:
                share = (t - times[k - 1]) / (times[k] - times[k - 1])
                return values[k - 1] + share * (values[k] - values[k - 1])
        return values[-1]

    points = [(start, at(start))] + [(t, v) for t, v in zip(times, values) if start < t < stop] + [(stop, at(stop))]
    area = sum(0.5 * (v1 + v2) * (t2 - t1) for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def release_charge(times, line, release, edges, capacitance, before=0.5e-9):
    """Net charge that the ring takes from a line by the end of its first round after release.

    The line is averaged over the ring period that follows the first round (from the first P0
    rise after release to the second), so the ripple of each edge cancels, and compared with its
    average over `before` ahead of release. A line that falls has given charge to the ring, so
    the result is positive then.
    """
    if capacitance <= 0:
        raise MeasureError(f"line capacitance {capacitance} F")
    after = [t for t in edges if t > release]
    if len(after) < 2:
        raise MeasureError("the ring made no full period after release")
    settled = mean_between(times, line, after[0], after[1])
    idle = mean_between(times, line, release - before, release)
    return capacitance * (idle - settled)


def read_lines(path):
    """wrdata output of the two lines: time and both values."""
    times, (first, second) = read_columns(path, 2)
    return times, first, second


def read_wave(path):
    times, (values,) = read_columns(path, 1)
    return times, values


def found(text):
    """The code and step that the search printed, or an error when it found none."""
    result = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "trim_found":
            result = (int(round(float(words[1]))), float(words[2]))
    if result is None:
        raise MeasureError("the search printed no result")
    if result[0] < 0:
        raise MeasureError("no code brackets the target step")
    return result


def main():
    folder = ngspice.run_folder("trim")
    try:
        text = ngspice.run(deck(ngspice.header(), phases=True), folder, "trim")
        code, step_ps = found(text)
        times, values = read_wave(folder / f"trim_wave_{code}")
        vdd = ngspice.corner()["vdd"]
        edges = rising_edges(times, values, vdd / 2)
        check_ps = settled_step(edges, SETTLE_NS * 1e-9) * 1e12
        if abs(check_ps - step_ps) > 0.5:
            raise MeasureError(f"step {step_ps} ps from ngspice, {check_ps} ps from the waveform")
        error_ps = release_error(edges, SETTLE_NS * 1e-9) * 1e12
        release = release_time(*read_wave(folder / f"trim_run_{code}"), vdd / 2)
        delay_ps = start_delay(edges, release, SETTLE_NS * 1e-9) * 1e12
        phase_times, phases = read_columns(folder / f"trim_phases_{code}", PHASES)
        ratio = first_round_ratio(step_events(phase_times, phases, release), check_ps * 1e-12)

        capacitance = ngspice.figures(ngspice.run(line_deck(ngspice.header(), code), folder, "lines"))
        if "line_capacitance_vbn" not in capacitance or "line_capacitance_vbp" not in capacitance:
            raise MeasureError("the line deck printed no capacitance")
        line_times, vbn, vbp = read_lines(folder / f"trim_lines_{code}")
        charge = {}
        for name, wave in (("vbn", vbn), ("vbp", vbp)):
            charge[name] = release_charge(line_times, wave, release, edges, capacitance[f"line_capacitance_{name}"])
    except (ngspice.SimulationError, MeasureError, OSError, ValueError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1
    print(f"step_ps = {step_ps:.2f}")
    print(f"code = {code}")
    print(f"release_error_ps = {error_ps:.2f}")
    print(f"start_delay_ps = {delay_ps:.2f}")
    print(f"first_round_ratio = {ratio:.4f}")
    for name in ("vbn", "vbp"):
        print(f"line_{name}_pf = {capacitance[f'line_capacitance_{name}'] * 1e12:.3f}")
        print(f"release_charge_{name}_fc = {charge[name] * 1e15:.4f}")
    print(f"release_charge_fc = {max(abs(q) for q in charge.values()) * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
