#!/usr/bin/env python3
"""Block runs that set the timed model's parameters, and the model's code density, sweep and single shots."""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import noise  # noqa: E402
import phases  # noqa: E402
import readout  # noqa: E402
import trim  # noqa: E402

MeasureError = readout.MeasureError

CODES = 2048
MODEL = ngspice.ROOT / "build" / "model" / "model.vvp"

# core run: Start at 1.5 ns, Stop at 40 ns, both pins as 100 ps ramps from their source.
# The search only picks the code, and the long run measures the step, so short runs serve.
SEARCH_NS = 24
SEARCH_SETTLE_NS = 12
RELEASE = trim.RELEASE_NS * 1e-9
STOP = 40e-9
END = 42e-9
PIN_HALF = 50e-12
SETTLE = trim.SETTLE_NS * 1e-9
NOISE_SETTLE = noise.SETTLE_NS * 1e-9

PHASES = phases.PHASES
RUN = "xcore.run"
CLOCKS = ["xcore.xring.clk_a", "xcore.xring.clk_b"]
OUTPUTS = phases.OUTPUTS
NODES = [*PHASES, RUN, *CLOCKS, *OUTPUTS]
DECISION_WINDOW = 100e-12

# model runs
HITS_PER_CODE = 64
SWEEP_DIVIDER = 8
SHOTS = 2000
SHOT_INTERVAL = noise.INTERVAL

PARAMETERS = (
    ["step_ps"]
    + [f"width{k}_ps" for k in range(8)]
    + [f"flip{k}_ps" for k in range(8)]
    + ["clock_path_ps", "release_path_ps", "freeze_path_ps", "coast_steps", "decision_ps", "start_delay_ps",
       "release_error_ps", "release_tau_ns", "edge_white_ps", "flicker_relative", "shared_relative", "seed"]
)


# block runs

def core_deck(header):
    """The trim search on the converting core, then one run at the found code that holds the
    settled step, the release, the fine widths and one Stop."""
    return phases.search_then_run(header, NODES, STOP, END, "core", SEARCH_NS, SEARCH_SETTLE_NS)


def numbered(events):
    """(m, time, k) for the ring's step events, m counted so that the first rise of pair 0 after
    release is event 8. Every event must follow its predecessor in the ring's order."""
    first = next((index for index, (_, k) in enumerate(events) if k == 0), None)
    if first is None:
        raise MeasureError("pair 0 never rises after release")
    found = [(8 + index - first, time, k) for index, (time, k) in enumerate(events)]
    for m, time, k in found:
        if m < 1 or m % 8 != k:
            raise MeasureError(f"boundary {k} at {time:.4e} s stands where boundary {m % 8} belongs")
    return found


def settled_line(found, settle):
    """Least-squares line through the pair 0 rises after settle: (intercept at n = 0, period)."""
    late = [(m // 8, time) for m, time, k in found if k == 0 and time > settle]
    mean_n, mean_t, period = trim.fit_line(late, settle)
    return mean_t - period * mean_n, period


def deviations(found, intercept, period, step_widths):
    """Each event's time less the settled line, which places boundary k at the sum of the widths
    before it, scaled to the period."""
    scale = period / sum(step_widths)
    offsets = [scale * sum(step_widths[:k]) for k in range(8)]
    return [(time, time - (intercept + (m // 8) * period + offsets[k])) for m, time, k in found]


def fit_drift(ages, errors, shortest=20e-12, longest=100e-9, points=200):
    """Least-squares fit of errors = amplitude * exp(-age / tau): (amplitude, tau).

    For each tau the amplitude is linear, so tau is found on a log grid and refined by golden
    section between the grid's neighbours. A tau at the long end of the range fails. One at the
    short end means that the drift is over before the first event after the release, where every
    shorter tau gives the same model, so the shortest is returned. The amplitude is held at or
    above -tau, because a larger negative drift would run the modelled ring backwards after
    release.
    """
    if len(ages) != len(errors) or len(ages) < 3:
        raise MeasureError(f"{len(ages)} early events are too few for a drift fit")

    def fit(tau):
        basis = [math.exp(-age / tau) for age in ages]
        norm = sum(b * b for b in basis)
        if norm == 0:
            return 0.0, sum(e * e for e in errors)
        amplitude = max(-tau, sum(b * e for b, e in zip(basis, errors)) / norm)
        return amplitude, sum((e - amplitude * b) ** 2 for b, e in zip(basis, errors))

    grid = [math.log(shortest) + (math.log(longest) - math.log(shortest)) * i / (points - 1) for i in range(points)]
    costs = [fit(math.exp(x))[1] for x in grid]
    best = min(range(points), key=costs.__getitem__)
    if best == points - 1:
        raise MeasureError(f"the drift time constant sits at the end of its range ({math.exp(grid[best]):.3e} s)")
    if best == 0:
        return fit(shortest)[0], shortest
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit(math.exp(left))[1] < fit(math.exp(right))[1]:
            high = right
        else:
            low = left
    tau = math.exp(0.5 * (low + high))
    return fit(tau)[0], tau


def release_drift(residuals, release, intercept, settle):
    """The drift fitted to the events up to settle: (amplitude, tau, largest residual).

    The release itself is position 0, so it joins the early events. Without it the fit can put
    the ring a whole step ahead the moment it is released.
    """
    early = [(0.0, release - intercept)]
    early += [(time - release, error) for time, error in residuals if release < time <= settle]
    amplitude, tau = fit_drift([age for age, _ in early], [error for _, error in early])
    worst_error = max(abs(error - amplitude * math.exp(-age / tau)) for age, error in early)
    return amplitude, tau, worst_error


def first_after(times, moment, what):
    later = [time for time in times if time > moment]
    if not later:
        raise MeasureError(f"{what} never crosses after {moment:.4e} s")
    return later[0]


def clock_rise(table, vdd, stop_edge):
    """Mean 20% to 80% rise of the two latch clocks after the Stop."""
    rises = []
    for node in CLOCKS:
        low = first_after(readout.crossings(table["time"], table[node], 0.2 * vdd), stop_edge, node)
        high = first_after(readout.crossings(table["time"], table[node], 0.8 * vdd), stop_edge, node)
        rises.append(high - low)
    return sum(rises) / len(rises)


def core_timing(table, vdd, stop_edge, flip, window=DECISION_WINDOW):
    """Stop-to-clock and Stop-to-freeze latencies, the skew of the two latch clocks, and the mean
    time from a latch's clock to its decision. A latch whose pair crosses within the window of
    its flip instant (clock plus flip) regenerates slowly, by an amount that depends only on
    where the Stop fell, so it is left out of the mean. Such a latch can also take both outputs
    through half supply before one of them wins, which fails anywhere else."""
    time, half = table["time"], 0.5 * vdd
    rises = [first_after(readout.crossings(time, table[node], half), stop_edge, node) for node in CLOCKS]
    freeze = first_after(readout.crossings(time, table[RUN], half, rising=False), stop_edge, RUN)
    decisions, slowest = [], 0.0
    for k in range(8):
        clock = rises[0] if k < 4 else rises[1]
        falls = [later[0] for later in
                 ([t for t in readout.crossings(time, table[node], half, rising=False) if t > clock]
                  for node in (f"lp{k}", f"ln{k}")) if later]
        difference = [a - b for a, b in zip(table[PHASES[k]], table[PHASES[(k + 4) % 8]])]
        near = [t for t in readout.crossings(time, difference, 0.0) + readout.crossings(time, difference, 0.0, False)
                if abs(t - clock - flip) < window]
        if not falls or len(falls) > (2 if near else 1):
            raise MeasureError(f"latch {k}: {len(falls)} outputs fell after its clock, expected one")
        slowest = max(slowest, max(falls) - clock)
        if not near:
            decisions.append(falls[0] - clock)
    if len(decisions) < 4:
        raise MeasureError(f"only {len(decisions)} latches decided away from a crossing")
    return {
        "clock": sum(rises) / 2,
        "clock_skew": rises[1] - rises[0],
        "freeze": freeze,
        "decision": sum(decisions) / len(decisions),
        "decision_latches": len(decisions),
        "slowest_decision": slowest,
    }


def coast(time, waves, release, freeze, end, step):
    """Steps the ring runs on after `run` falls: its last step less its position at the freeze."""
    events = readout.ring_order(readout.typed_events(time, waves, release, end))
    return readout.advance(events, release, freeze, step)


def block_runs(folder, header, vdd):
    """Every parameter of the model at this corner and sample, in seconds, and the trim code."""
    text = ngspice.run(core_deck(header), folder, "core")
    values = ngspice.figures(text)
    if values.get("trim_code", -1) < 0 or values.get("core_done") != 1:
        raise MeasureError("the trim search found no code, or the core run did not finish")
    table = readout.read_table(Path(folder) / "core.txt", NODES)
    time = table["time"]
    waves = [table[node] for node in PHASES]
    stop_edge = STOP + PIN_HALF

    # P0 rises are the differential crossings of pair 0, which the latches see, so the start
    # delay and the widths share one time base. The trim bench's half-supply crossing of P0 is
    # kept for comparison.
    release = trim.release_time(time, table[RUN], 0.5 * vdd)
    events = readout.typed_events(time, waves, release, stop_edge)
    found = numbered(events)
    intercept, period = settled_line(found, SETTLE)
    p0 = [t for _, t, k in found if k == 0]
    delay = trim.start_delay(p0, release, SETTLE)
    if abs(delay - (intercept - release)) > 1e-15:
        raise MeasureError("the start delay and the settled line disagree on the numbering of the P0 rises")
    single_ended = trim.start_delay(trim.rising_edges(time, waves[0], 0.5 * vdd), release, SETTLE)

    settled = [(t, k) for t, k in events if t > SETTLE]
    step_widths = phases.widths(settled, [0.0] * 8)
    residuals = deviations(found, intercept, period, step_widths)
    amplitude, tau, drift_residual = release_drift(residuals, release, intercept, SETTLE)
    late = [error for t, error in residuals if t > SETTLE]

    # The flips and the clock path are both taken from the latch clock at half supply. The latch
    # bench drives its samplers' clock chain from a ring-like edge, as the replica stage does
    # here, and the core's own clock rise is printed to compare.
    level, low, high, slope = phases.ring_edges(time, waves, settled, SETTLE, stop_edge)
    rise = clock_rise(table, vdd, stop_edge)
    flips, clock_delay = phases.latch_flips(folder, header, level, low, high, slope)
    flips = [flip - clock_delay for flip in flips]
    timing = core_timing(table, vdd, stop_edge, sum(flips) / 8)
    sample = timing["clock"] + sum(flips) / 8
    coast_steps = coast(time, waves, release, timing["freeze"], END, period / 8)
    advance_steps = coast(time, waves, release, sample, END, period / 8)
    seen_widths = phases.widths(settled, [phases.boundary_shift(k, flips) for k in range(8)])

    # the noise bench's crossing state, from this run up to the Stop instead of its own search
    before = [index for index, t in enumerate(time) if t < stop_edge]
    state = noise.crossing_state(*([table[name][index] for index in before] for name in
                                   ("time", PHASES[1], PHASES[5], PHASES[4], PHASES[0])), NOISE_SETTLE)
    stage, shared, current = noise.estimate(folder, header, int(values["trim_code"]), state)

    return {
        "trim_code": int(values["trim_code"]),
        "trim_step": values["trim_step_ps"] * 1e-12,
        "step": period / 8,
        "widths": step_widths,
        "seen_widths": seen_widths,
        "flips": flips,
        "clock_path": timing["clock"] - stop_edge,
        "clock_skew": timing["clock_skew"],
        "clock_rise": rise,
        "release_path": release - (RELEASE + PIN_HALF),
        "freeze_path": timing["freeze"] - stop_edge,
        "coast": coast_steps,
        "advance": advance_steps,
        "decision": timing["decision"],
        "decision_latches": timing["decision_latches"],
        "slowest_decision": timing["slowest_decision"],
        "start_delay": delay,
        "single_ended_delay": single_ended,
        "release_error": amplitude,
        "release_tau": tau,
        "drift_residual": drift_residual,
        "settled_residual": max(abs(error) for error in late),
        "edge_white": stage["edge_white"],
        "flicker_relative": stage["flicker"] / noise.INTERVAL,
        "shared_relative": shared["total"],
        "crossing_current": current,
    }


def seed():
    """The model's own seed: fixed for the nominal run, one per mismatch sample."""
    sample = os.environ.get("SIGNOFF_SEED", "").strip()
    return 7001 + (int(sample) if sample else 0)


def parameters(found, model_seed):
    """The model's parameter file as {name: value}, in its units."""
    values = {"step_ps": found["step"] * 1e12}
    for k in range(8):
        values[f"width{k}_ps"] = found["widths"][k] * 1e12
    for k in range(8):
        values[f"flip{k}_ps"] = found["flips"][k] * 1e12
    values.update({
        "clock_path_ps": found["clock_path"] * 1e12,
        "release_path_ps": found["release_path"] * 1e12,
        "freeze_path_ps": found["freeze_path"] * 1e12,
        "coast_steps": found["coast"],
        "decision_ps": found["decision"] * 1e12,
        "start_delay_ps": found["start_delay"] * 1e12,
        "release_error_ps": found["release_error"] * 1e12,
        "release_tau_ns": found["release_tau"] * 1e9,
        "edge_white_ps": found["edge_white"] * 1e12,
        "flicker_relative": found["flicker_relative"],
        "shared_relative": found["shared_relative"],
        "seed": model_seed,
    })
    return values


def write_parameters(path, values):
    """One `name = value` line for each parameter, every name present and finite."""
    missing = [name for name in PARAMETERS if name not in values]
    unknown = [name for name in values if name not in PARAMETERS]
    if missing or unknown:
        raise MeasureError(f"parameters missing {missing}, unknown {unknown}")
    lines = []
    for name in PARAMETERS:
        value = values[name]
        if name == "seed":
            lines.append(f"seed = {int(value)}")
            continue
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


# model runs

def run_model(folder, params, mode, out, **options):
    """One run of the compiled model. A missing image, a non-zero exit or an error line fails."""
    if not MODEL.is_file():
        raise ngspice.SimulationError(f"{MODEL} is missing: run make -f Makefile -f model/model.mk model")
    folder = Path(folder)
    (folder / out).unlink(missing_ok=True)
    command = ["vvp", "-n", str(MODEL), f"+params={params}", f"+mode={mode}", f"+out={out}"]
    command += [f"+{name}={value}" for name, value in options.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"model_{mode}.log").write_text(" ".join(command) + "\n" + text)
    bad = [line for line in text.splitlines() if line.lstrip().upper().startswith(("ERROR", "FATAL"))]
    if result.returncode != 0 or bad:
        said = [line.strip() for line in text.splitlines() if line.strip()]
        raise ngspice.SimulationError(f"model {mode}: exit {result.returncode}; " + "; ".join(said[:3]))
    if not (folder / out).is_file():
        raise MeasureError(f"model {mode} wrote no {out}")
    return folder / out


def read_rows(path, kinds):
    """Rows of a whitespace-separated file, each with exactly one value of each kind."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(kinds):
            raise MeasureError(f"{path}:{number}: expected {len(kinds)} columns, got {line.strip()!r}")
        try:
            row = tuple(kind(word) for kind, word in zip(kinds, words))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if any(isinstance(value, float) and not math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def read_density(path, codes=CODES):
    """Hits of every code, from lines `code hits` that name each code exactly once."""
    hits = [None] * codes
    for code, count in read_rows(path, (int, int)):
        if not 0 <= code < codes or count < 0:
            raise MeasureError(f"{path}: code {code} with {count} hits")
        if hits[code] is not None:
            raise MeasureError(f"{path}: code {code} appears twice")
        hits[code] = count
    missing = [code for code, count in enumerate(hits) if count is None]
    if missing:
        raise MeasureError(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    return hits


def read_codes(path):
    """(interval in ps, code) rows of a sweep or a list run."""
    rows = read_rows(path, (float, int))
    if any(not 0 <= code < CODES for _, code in rows):
        raise MeasureError(f"{path}: a code lies outside 0..{CODES - 1}")
    return rows


def read_shots(path):
    return read_rows(path, (int, float, float))


# statistics

def endpoint_fit(levels):
    """Residuals of levels from the straight line through the first and the last, in units of
    the line's mean spacing."""
    if len(levels) < 3:
        raise MeasureError("an endpoint fit needs at least three levels")
    spacing = (levels[-1] - levels[0]) / (len(levels) - 1)
    if spacing <= 0:
        raise MeasureError("the levels do not rise from first to last")
    return [(level - levels[0]) / spacing - index for index, level in enumerate(levels)]


def linearity(hits, first=1, last=CODES - 2):
    """DNL of codes first..last from their hits, and INL at their transitions after an endpoint fit.

    Returns the DNL of each code and the INL of each transition from the lower edge of `first`
    to the upper edge of `last`, both in steps.
    """
    inner = hits[first:last + 1]
    if len(inner) < 2 or sum(inner) == 0:
        raise MeasureError("no hits between the end bins")
    mean = sum(inner) / len(inner)
    dnl = [count / mean - 1 for count in inner]
    levels = [0]
    for count in inner:
        levels.append(levels[-1] + count)
    return dnl, endpoint_fit(levels)


def worst(values, first=0):
    """(value, index) of the largest magnitude, the sign kept."""
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return values[index], first + index


def reversals(sweep):
    """Times the code falls as the interval grows. The intervals must rise."""
    if len(sweep) < 2:
        raise MeasureError("a sweep needs at least two intervals")
    falls = 0
    for (before, code_before), (after, code_after) in zip(sweep, sweep[1:]):
        if not after > before:
            raise MeasureError(f"the sweep's interval does not rise at {after} ps")
        falls += code_after < code_before
    return falls


def sweep_span(sweep, resolution_ps):
    """Check that a sweep runs from code 0 to overflow with no interval gap over its resolution."""
    if sweep[0][1] != 0 or sweep[-1][1] != CODES - 1:
        raise MeasureError(f"the sweep runs from code {sweep[0][1]} to {sweep[-1][1]}, not over the full range")
    if sweep[0][0] >= 0:
        raise MeasureError("the sweep starts at a positive interval")
    gap = max(after - before for (before, _), (after, _) in zip(sweep, sweep[1:]))
    if gap > resolution_ps * 1.001:
        raise MeasureError(f"the sweep leaves a gap of {gap} ps")


def zero_code(sweep):
    """Code of the first swept interval at or above zero. Codes up to this one are reached by
    a Stop before the Start or together with it."""
    for interval, code in sweep:
        if interval >= 0:
            return code
    raise MeasureError("the sweep has no interval at or above zero")


def single_shot(shots):
    """Standard deviation of position less noiseless position, in steps, and the mean code."""
    if len(shots) < 2:
        raise MeasureError("fewer than two shots")
    differences = [position - clean for _, position, clean in shots]
    mean = sum(differences) / len(differences)
    variance = sum((d - mean) ** 2 for d in differences) / (len(differences) - 1)
    return math.sqrt(variance), sum(code for code, _, _ in shots) / len(shots)


def main():
    folder = ngspice.run_folder("model")
    header = ngspice.header()
    vdd = ngspice.corner()["vdd"]
    model_seed = seed()
    try:
        found = block_runs(folder, header, vdd)
        values = parameters(found, model_seed)
        write_parameters(folder / "model.params", values)
        step_ps = values["step_ps"]

        resolution = step_ps / SWEEP_DIVIDER
        sweep = read_codes(run_model(folder, "model.params", "sweep", "sweep.txt",
                                     resolution_ps=f"{resolution:.6g}"))
        sweep_span(sweep, resolution)
        falls = reversals(sweep)
        zero = zero_code(sweep)

        count = HITS_PER_CODE * CODES
        hits = read_density(run_model(folder, "model.params", "density", "density.txt", count=count))
        if hits[0] == 0 or hits[-1] == 0:
            raise MeasureError("the density run did not reach below zero and past overflow")
        dnl, inl = linearity(hits, first=zero + 1)
        dnl_worst, dnl_code = worst(dnl, first=zero + 1)
        inl_worst, inl_code = worst(inl, first=zero + 1)
        every_dnl, every_inl = linearity(hits)
        every_dnl_worst, every_dnl_code = worst(every_dnl, first=1)
        every_inl_worst, _ = worst(every_inl, first=1)
        fine = phases.fine_dnl(found["seen_widths"])

        shots = read_shots(run_model(folder, "model.params", "shots", "shots.txt", count=SHOTS,
                                     interval_ps=f"{SHOT_INTERVAL * 1e12:.6g}"))
        if len(shots) != SHOTS:
            raise MeasureError(f"the shots run gave {len(shots)} shots, not {SHOTS}")
        sigma, mean_code = single_shot(shots)
    except (ngspice.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print(f"trim_code = {found['trim_code']}")
    print(f"trim_step_ps = {found['trim_step'] * 1e12:.2f}")
    for name in PARAMETERS[:-1]:
        print(f"{name} = {values[name]:.6g}")
    print(f"model_seed = {model_seed}")
    print(f"block_advance_steps = {found['advance']:.3f}")
    print(f"clock_skew_ps = {found['clock_skew'] * 1e12:.2f}")
    print(f"clock_rise_ps = {found['clock_rise'] * 1e12:.1f}")
    print(f"decision_latches = {found['decision_latches']}")
    print(f"slowest_decision_ps = {found['slowest_decision'] * 1e12:.1f}")
    print(f"start_delay_single_ended_ps = {found['single_ended_delay'] * 1e12:.2f}")
    print(f"drift_residual_ps = {found['drift_residual'] * 1e12:.2f}")
    print(f"settled_residual_ps = {found['settled_residual'] * 1e12:.2f}")
    print(f"hits_per_code = {sum(hits) / CODES:.2f}")
    print(f"zero_code = {zero}")
    print(f"first_judged_code = {zero + 1}")
    print(f"dnl_code = {dnl_code}")
    print(f"dnl_signed_steps = {dnl_worst:.4f}")
    print(f"dnl_steps = {abs(dnl_worst):.4f}")
    print(f"inl_transition = {inl_code}")
    print(f"inl_signed_steps = {inl_worst:.4f}")
    print(f"inl_steps = {abs(inl_worst):.4f}")
    print(f"dnl_every_code_steps = {abs(every_dnl_worst):.4f}")
    print(f"dnl_every_code_at = {every_dnl_code}")
    print(f"inl_every_code_steps = {abs(every_inl_worst):.4f}")
    for k in range(8):
        print(f"seen_width{k}_ps = {found['seen_widths'][k] * 1e12:.2f}")
    print(f"fine_dnl_signed_steps = {fine:.4f}")
    print(f"fine_dnl_steps = {abs(fine):.4f}")
    print(f"sweep_points = {len(sweep)}")
    print(f"code_reversals = {falls}")
    print(f"shots = {len(shots)}")
    print(f"shot_mean_code = {mean_code:.3f}")
    noise.label("sigma_steps", sigma, "the model's single shots at 400 ns, quantization excluded, with the delay "
                "cell's white noise accumulated as the square root of the edge count and its flicker and the "
                "shared lines' noise from their spectra down to 1 Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
