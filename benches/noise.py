#!/usr/bin/env python3
"""Jitter estimate at 400 ns from .noise: the delay cell's own noise and the shared bias lines."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import trim  # noqa: E402

INTERVAL = 400e-9
TARGET_PS = 204.0
STAGES = 4
LOW_HZ = 1.0
CODES = 32
RELEASE_NS = 1.5
SETTLE_NS = 12.0
STOP_NS = 30.0
SHARED = ("xbias", "xdac", "xfilter")
STAGE = ("xdut", "xnext", "xbuf", "xlatch")
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class MeasureError(ValueError):
    pass


# spectra

def read_raw(path):
    """Vectors of an ascii rawfile as {name: [values]}, the real part of complex values."""
    lines = Path(path).read_text().splitlines()
    names, points, start = [], None, None
    for number, line in enumerate(lines):
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            row = number + 1
            while row < len(lines) and not lines[row].startswith("Values:"):
                words = lines[row].split()
                if len(words) < 2:
                    raise MeasureError(f"{path}: bad variable line {lines[row]!r}")
                names.append(words[1])
                row += 1
            start = row + 1
            break
    if not names or points is None or start is None:
        raise MeasureError(f"{path}: not an ascii rawfile")
    words = " ".join(lines[start:]).split()
    if len(words) != points * (len(names) + 1):
        raise MeasureError(f"{path}: {len(words)} values for {points} points of {len(names)} vectors")
    vectors = {name: [] for name in names}
    for point in range(points):
        base = point * (len(names) + 1)
        if int(words[base]) != point:
            raise MeasureError(f"{path}: point {point} is out of place")
        for index, name in enumerate(names):
            vectors[name].append(float(words[base + 1 + index].split(",")[0]))
    return vectors


def generators(names):
    """The noise generators among ngspice's noise vectors: the leaves below each device total.

    A device's total (onoise.m.xdut.xm6.msky130...) is followed by its generators (.id, .1overf,
    ...), and a resistor's (onoise_r.x...rbody) by _thermal and _1overf, so a name that another
    name extends is a total.
    """
    candidates = sorted(name for name in names
                        if name.startswith("onoise") and name != "onoise_spectrum")
    leaves = []
    for index, name in enumerate(candidates):
        following = candidates[index + 1] if index + 1 < len(candidates) else ""
        if not following.startswith((name + ".", name + "_")):
            leaves.append(name)
    return leaves


def instance(name):
    """The top-level instance of a generator (xdac in onoise.m.xdac.xm5.m...), or "" for a bench element."""
    path = name.split(".")
    if path[0] == "onoise":
        return path[2] if len(path) > 3 else ""
    return path[1] if len(path) > 2 else ""


def group(name):
    """shared for the bias, the DAC, the line filter and the line loads, stage for the cell and its own loads."""
    top = instance(name)
    if top in SHARED or top.startswith("xload"):
        return "shared"
    if top.startswith(STAGE):
        return "stage"
    return "bench"


def split_spectra(vectors):
    """Power spectra of the stage and of the shared bias, white and flicker, checked against the total."""
    frequency = vectors.get("frequency")
    total = vectors.get("onoise_spectrum")
    if not frequency or not total or len(frequency) != len(total):
        raise MeasureError("the rawfile has no noise spectrum")
    parts = {(where, kind): [0.0] * len(frequency)
             for where in ("stage", "shared", "bench") for kind in ("white", "flicker")}
    leaves = generators(vectors)
    if not leaves:
        raise MeasureError("the rawfile has no noise generators (was pts_per_summary given?)")
    for name in leaves:
        kind = "flicker" if name.endswith("1overf") else "white"
        for point, density in enumerate(vectors[name]):
            parts[(group(name), kind)][point] += density * density
    for point, density in enumerate(total):
        found = sum(part[point] for part in parts.values())
        if not math.isfinite(found) or abs(found - density * density) > 0.01 * density * density:
            raise MeasureError(f"generators sum to {found:.3e} V^2/Hz at {frequency[point]:.3e} Hz, "
                               f"the total is {density * density:.3e}")
    return frequency, parts


# integrals

def check_spectrum(frequency, power):
    if len(frequency) != len(power) or len(frequency) < 2:
        raise MeasureError("spectrum too short or ragged")
    for index in range(1, len(frequency)):
        if not frequency[index] > frequency[index - 1] > 0:
            raise MeasureError(f"frequency does not rise at point {index}")
    for value in power:
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"bad spectral density {value}")


def interpolate(frequency, power, at):
    """Power-law interpolation between the two points around `at`."""
    for index in range(1, len(frequency)):
        if frequency[index] >= at:
            low, high = frequency[index - 1], frequency[index]
            first, second = power[index - 1], power[index]
            if first <= 0 or second <= 0:
                return first + (second - first) * (at - low) / (high - low)
            return first * (second / first) ** (math.log(at / low) / math.log(high / low))
    raise MeasureError(f"{at} Hz lies above the spectrum")


def band_power(frequency, power, low, high):
    """Integral of a power spectrum from low to high, exact for a power law between points."""
    check_spectrum(frequency, power)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low} to {high} Hz is outside the spectrum "
                           f"({frequency[0]} to {frequency[-1]} Hz)")
    points = [(low, interpolate(frequency, power, low))]
    points += [(f, p) for f, p in zip(frequency, power) if low < f < high]
    points.append((high, interpolate(frequency, power, high)))
    total = 0.0
    for (f1, p1), (f2, p2) in zip(points, points[1:]):
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def window(frequency, width):
    """|W(f)|^2 of a noise current summed over a window of the given width: sin^2(pi f w)/(pi f)^2."""
    return (math.sin(math.pi * frequency * width) / (math.pi * frequency)) ** 2


def windowed_power(frequency, power, width, low=None, high=None, per_decade=400):
    """Integral of power(f) |W(f)|^2 from low to high (default the whole spectrum).

    The spectrum is resampled on a fine logarithmic grid, so the window's ripples are resolved.
    """
    check_spectrum(frequency, power)
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low} to {high} Hz is outside the spectrum")
    count = max(2, int(per_decade * math.log10(high / low)) + 1)
    grid = [low * (high / low) ** (k / (count - 1)) for k in range(count)]
    values = [interpolate(frequency, power, f) * window(f, width) for f in grid]
    return sum(0.5 * (values[k] + values[k + 1]) * (grid[k + 1] - grid[k]) for k in range(count - 1))


# estimates

def stage_jitter(frequency, white, flicker, current, step, slew, interval=INTERVAL, stages=STAGES):
    """The delay cell's own time error after `interval`, in seconds.

    white and flicker are the power spectra (A^2/Hz) of the noise current that the stage puts into
    its output pair at the crossing, current is the pair's charging current there and slew the
    differential slew of the ring at the crossing. The noise is gathered over one step before the
    crossing, so a noise voltage q/C sits on the node, and q/C over the slew is the time error of
    that edge, with C = current/slew. White edges add as the root of their count, and each stage's
    flicker shifts its own interval/(step*stages) edges together.
    """
    if current <= 0 or step <= 0 or slew <= 0:
        raise MeasureError(f"current {current}, step {step} and slew {slew} must be positive")
    capacitance = current / slew
    edges = interval / step
    edge_white = math.sqrt(windowed_power(frequency, white, step)) / capacitance / slew
    per_edge_flicker = math.sqrt(windowed_power(frequency, flicker, step, LOW_HZ, 0.5 / interval))
    per_edge_flicker = per_edge_flicker / capacitance / slew
    return {
        "edge_white": edge_white,
        "white": edge_white * math.sqrt(edges),
        "flicker": per_edge_flicker * edges / math.sqrt(stages),
        "capacitance": capacitance,
        "edges": edges,
    }


def shared_noise(frequency, white, flicker, current, interval=INTERVAL):
    """Relative current noise of the shared lines from LOW_HZ to 1/(2 interval), and its time error.

    white and flicker are the power spectra of the stage's output current that come from the bias
    and the DAC, and current is the stage's charging current. Every stage moves together, so the
    time error is the relative noise times the interval.
    """
    if current <= 0:
        raise MeasureError(f"current {current} must be positive")
    high = 0.5 / interval
    relative_white = math.sqrt(band_power(frequency, white, LOW_HZ, high)) / current
    relative_flicker = math.sqrt(band_power(frequency, flicker, LOW_HZ, high)) / current
    return {
        "white": relative_white,
        "flicker": relative_flicker,
        "total": math.hypot(relative_white, relative_flicker),
        "bandwidth": high,
    }


# ring crossings

def crossings(times, first, second, settle):
    """Rising crossings of first - second after settle: (time, slew, level, index)."""
    if not len(times) == len(first) == len(second) or len(times) < 2:
        raise MeasureError("waveforms too short or ragged")
    found = []
    for k in range(1, len(times)):
        if times[k] <= times[k - 1]:
            raise MeasureError(f"time does not increase at row {k}")
        before = first[k - 1] - second[k - 1]
        after = first[k] - second[k]
        if times[k] > settle and before < 0 <= after:
            share = -before / (after - before)
            when = times[k - 1] + share * (times[k] - times[k - 1])
            slew = (after - before) / (times[k] - times[k - 1])
            level = first[k - 1] + share * (first[k] - first[k - 1])
            found.append((when, slew, level, k - 1, share))
    return found


def sample(values, crossing):
    _, _, _, index, share = crossing
    return values[index] + share * (values[index + 1] - values[index])


def crossing_state(times, outp, outn, inp, inn, settle):
    """Step, mean differential slew and the node voltages at the stage's rising crossings."""
    found = crossings(times, outp, outn, settle)
    if len(found) < 3:
        raise MeasureError(f"only {len(found)} crossings after {settle} s")
    periods = [b[0] - a[0] for a, b in zip(found, found[1:])]
    mean_period = sum(periods) / len(periods)
    if max(periods) - min(periods) > 0.02 * mean_period:
        raise MeasureError(f"periods {min(periods)} to {max(periods)} s: the ring has not settled")
    count = len(found)
    return {
        "step": mean_period / 8,
        "slew": sum(c[1] for c in found) / count,
        "level": sum(c[2] for c in found) / count,
        "inp": sum(sample(inp, c) for c in found) / count,
        "inn": sum(sample(inn, c) for c in found) / count,
    }


def read_columns(path):
    """wrdata output of four vectors: time and the four values."""
    columns = [[] for _ in range(5)]
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 8:
            raise MeasureError(f"{path}: expected eight columns, got {line!r}")
        values = [float(w) for w in words]
        columns[0].append(values[0])
        for k in range(4):
            columns[k + 1].append(values[2 * k + 1])
    return columns


def nearest_code(step_of, target=TARGET_PS, codes=CODES):
    """Binary search for the code whose step is nearest target; the step falls as the code rises."""
    steps = {}

    def measure(code):
        if code not in steps:
            steps[code] = step_of(code)
        return steps[code]

    low, high = 0, codes - 1
    while high - low > 1:
        middle = (low + high) // 2
        if measure(middle) >= target:
            low = middle
        else:
            high = middle
    lower, upper = measure(low), measure(high)
    if not upper <= target <= lower:
        raise MeasureError(f"no code brackets {target} ps: {lower} ps at {low}, {upper} ps at {high}")
    return (low, lower) if abs(lower - target) <= abs(upper - target) else (high, upper)


# decks

def trim_pins(code):
    lines = []
    for bit in range(5):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit}_src 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_src trim{bit} 50")
    return "\n".join(lines)


def ring_deck(header, code):
    """The analog core in its converting state, released at RELEASE_NS, with P0, P1, P4 and P5 saved."""
    root = ngspice.ROOT
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    logic = [f"lp{k}" for k in range(8)] + [f"ln{k}" for k in range(8)] + \
        [f"q{k}" for k in range(8)] + ["h", "g", "stop_q"]
    loads = "\n".join(f"cin_{node} {node} 0 4f" for node in logic)
    return f"""* ring at one trim code for the noise estimate
{header}
.include {pdk}/{STANDARD_CELLS}
.include {root}/spice/tdc_core.spice
.include {root}/spice/front_end.spice
.include {root}/spice/inner_counter.spice

vdd vdd 0 {{vdd}}
venable enable_src 0 {{vdd}}
renable enable_src enable 50
{trim_pins(code)}

* arm ends at 0.5 ns, Start at the release time, no Stop
varm arm_src 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.6n 0)
rarm arm_src arm 50
vstart start_src 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {{vdd}})
rstart start_src start 50
vstop stop_src 0 0
rstop stop_src stop 50
xarmed arm 0 0 vdd vdd armed sky130_fd_sc_hd__inv_2
xovf vdd 0 0 vdd vdd ovf sky130_fd_sc_hd__inv_2

xcore start stop arm enable armed ovf trim0 trim1 trim2 trim3 trim4
+ {" ".join(logic[:16])}
+ q0 q1 q2 q3 q4 q5 q6 q7 h g stop_q vdd 0 tdc_core

* logic input loads
{loads}
{trim.SOLVER}

.control
set num_threads=1
save xcore.p0 xcore.p1 xcore.p4 xcore.p5
tran 10p {STOP_NS}n
wrdata ring_{code}.txt v(xcore.p1) v(xcore.p5) v(xcore.p4) v(xcore.p0)
.endc
.end
"""


def gate_copies(prefix, line, count):
    """Starving-gate copies that load a bias line like the rest of the ring and the replicas."""
    size = trim.STARVING_N if line == "vbn" else trim.STARVING_P
    return "\n".join(trim.starving_copy(f"x{prefix}{k}", line, *size) for k in range(1, count + 1))


def noise_deck(header, code, state):
    """Bias and DAC at the code, and one delay cell held at the ring's crossing.

    The stage's outputs are held at the crossing level by bench sources, so the noise current
    that the stage and its loads push into the pair is read through noiseless transresistances.
    The inputs sit at the levels that the ring's inputs have at the crossing.
    """
    return f"""* delay cell at its crossing on the real bias lines
{header}
.include {ngspice.ROOT}/spice/front_end.spice

vdd vdd 0 {{vdd}}
venable enable_src 0 {{vdd}}
renable enable_src enable 50
{trim_pins(code)}

xbias enable vbias d1 d1 vdd 0 bias_core
xdac enable trim0 trim1 trim2 trim3 trim4 vbias vbn_diode vbp_diode vdd 0 trim_dac
xfilter enable vbias vbn_diode vbp_diode vbn vbp vdd 0 bias_filter

* the rest of the lines' load: 12 starving gates per line less the stage and its next stage
{gate_copies("loadn", "vbn", 8)}
{gate_copies("loadp", "vbp", 8)}
cwn vbn 0 20f
cwp vbp 0 20f

* stage at its rising crossing
vinp inp 0 {state["inp"]:.6f}
vinn inn 0 {state["inn"]:.6f}
xdut inp inn outp outn vdd 0 0 vdd vbn vbp vdd 0 delay_cell
vholdp outp 0 {state["level"]:.6f}
vholdn outn 0 {state["level"]:.6f}
hp sensep 0 vholdp 1
hn sensen 0 vholdn 1

* real loads on each output: the next stage, a phase buffer and the ring node's wiring
xnext outn outp nextp nextn vdd 0 0 vdd vbn vbp vdd 0 delay_cell
xbufp outp bufp bufp_m vdd 0 phase_buffer
xbufn outn bufn bufn_m vdd 0 phase_buffer
cwirep outp 0 {{ring_wire}}
cwiren outn 0 {{ring_wire}}

* .noise needs an input source, which reaches nothing
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.option klu=0

.control
set num_threads=1
op
let charging = i(vholdp) - i(vholdn)
let line_n = v(vbn)
let line_p = v(vbp)
echo "crossing_current = $&charging"
echo "line_vbn = $&line_n"
echo "line_vbp = $&line_p"
noise v(sensep, sensen) vdummy dec 10 0.1 100g 1
setplot noise1
set filetype=ascii
write spectra.raw
.endc
.end
"""


def estimate(folder, header, code, state):
    """The .noise run at one code and crossing state: the stage's and the shared lines' estimates
    and the charging current at the crossing."""
    text = ngspice.run(noise_deck(header, code, state), folder, "noise")
    current = ngspice.figures(text).get("crossing_current")
    if current is None:
        raise MeasureError("the noise deck printed no crossing current")
    frequency, parts = split_spectra(read_raw(Path(folder) / "spectra.raw"))
    stage = stage_jitter(frequency, parts[("stage", "white")], parts[("stage", "flicker")],
                         current, state["step"], state["slew"])
    shared = shared_noise(frequency, parts[("shared", "white")], parts[("shared", "flicker")], current)
    if not 5e-15 < stage["capacitance"] < 200e-15:
        raise MeasureError(f"node capacitance {stage['capacitance']} F from current and slew")
    return stage, shared, current


def label(name, value, what):
    print(f"estimate from .noise: {name}, {what}")
    print(f"{name} = {value:.6g}")


def main():
    folder = ngspice.run_folder("noise")
    header = ngspice.header()
    vdd = ngspice.corner()["vdd"]
    try:
        def step_of(code):
            ngspice.run(ring_deck(header, code), folder, f"ring_{code}")
            times, p1, p5, p4, p0 = read_columns(folder / f"ring_{code}.txt")
            state = crossing_state(times, p1, p5, p4, p0, SETTLE_NS * 1e-9)
            states[code] = state
            print(f"ring code {code}: {state['step'] * 1e12:.2f} ps", file=sys.stderr)
            return state["step"] * 1e12

        states = {}
        code, step_ps = nearest_code(step_of)
        state = states[code]
        step = state["step"]
        stage, shared, current = estimate(folder, header, code, state)
    except (ngspice.SimulationError, MeasureError, OSError, ValueError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        return 1

    to_steps = 1 / step
    print(f"trim code {code}, step {step_ps:.2f} ps, crossing at {state['level']:.3f} V of {vdd} V")
    print(f"step_ps = {step_ps:.2f}")
    print(f"code = {code}")
    print(f"slew_v_per_ns = {state['slew'] * 1e-9:.4g}")
    print(f"crossing_ua = {current * 1e6:.4g}")
    print(f"node_ff = {stage['capacitance'] * 1e15:.4g}")
    label("stage_edge_white_ps", stage["edge_white"] * 1e12, "the delay cell's white jitter of one edge")
    label("stage_white_steps", stage["white"] * to_steps, "the delay cell's white jitter at 400 ns")
    label("stage_flicker_steps", stage["flicker"] * to_steps, "the delay cell's flicker jitter at 400 ns")
    label("stage_steps", math.hypot(stage["white"], stage["flicker"]) * to_steps,
          "the delay cell's own jitter at 400 ns")
    label("shared_white_ppm", shared["white"] * 1e6, "white relative current noise of the shared lines")
    label("shared_flicker_ppm", shared["flicker"] * 1e6, "flicker relative current noise of the shared lines")
    label("shared_ppm", shared["total"] * 1e6, "relative current noise of the shared lines, 1 Hz to 1.25 MHz")
    label("shared_white_steps", shared["white"] * INTERVAL * to_steps, "white shared noise at 400 ns")
    label("shared_flicker_steps", shared["flicker"] * INTERVAL * to_steps, "flicker shared noise at 400 ns")
    label("shared_steps", shared["total"] * INTERVAL * to_steps, "shared bias lines at 400 ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
