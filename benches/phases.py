#!/usr/bin/env python3
"""Fine-step widths as the latches see them, and each latch's decision against its phase pair."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion  # noqa: E402
import ngspice  # noqa: E402
import readout  # noqa: E402
import trim  # noqa: E402

# The widths are taken against their own mean, so a search of 24 ns runs (P0 rises after 12 ns)
# serves here, as in the model's block runs.
SEARCH_NS = 24
SEARCH_SETTLE_NS = 12
SETTLE = 12e-9
STOP = 25e-9
END = 27e-9
SLOPE_SPAN = 10e-12
DECISION_WINDOW = 200e-12
CLOCK_AT = 1e-9
# At ss_cold the extracted core's latches flip up to about 400 ps after their clock edge
FLIP_RANGE = 700e-12
FLIP_RUNS = 13
PHASES = [f"xcore.p{k}" for k in range(8)]
CLOCK = "xcore.xring.clk_a"
OUTPUTS = [f"lp{k}" for k in range(8)] + [f"ln{k}" for k in range(8)]

MeasureError = readout.MeasureError


def search_then_run(header, nodes, stop, end, name, search_ns=SEARCH_NS, settle_ns=SEARCH_SETTLE_NS):
    """The trim search on the converting core, then one run at the found code with a Stop at
    `stop`, which writes `nodes` to NAME.txt and echoes NAME_done = 1."""
    search = trim.deck(header, stop_ns=search_ns, settle_ns=settle_ns)
    head, tail = search.rsplit(".endc", 1)
    saved = " ".join(f"v({node})" for node in nodes)
    after = f"""if trim_found >= 0
  echo "trim_code = $&trim_found"
  echo "trim_step_ps = $&trim_found_ps"
  alterparam trim_code = $&trim_found
  alterparam stop_at = {stop:.4e}
  reset
  save {saved}
  tran 10p {end:.4e}
  wrdata {name}.txt {saved}
  echo "{name}_done = 1"
end
"""
    return head + after + ".endc" + tail


def ring_deck(header):
    """The trim search on the converting core, then one run at the found code with a Stop."""
    return search_then_run(header, [*PHASES, CLOCK, *OUTPUTS], STOP, END, "phases")


def latch_deck(header, level, low, high, slope):
    """The eight latches of two samplers, each latch driven through its buffers by a
    complementary pair of ring-like edges that cross at `level` at its own time cross_k, and
    bisected together for the crossing time at which each decision flips. Sampler a flips
    latches 0 to 3 and sampler b latches 4 to 7, since latches k and k+4 share a pair. Both take
    their clock from a ring-like edge on the sample node crossing `level` at CLOCK_AT, as the
    replica stage gives it. A static input difference is no test here: at ss and -40 C the
    latch does not regenerate from a 0.7 V common mode within the bench's time, while the
    ring's edges pull its inputs apart."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    half = slope / 2
    rise_low, rise_high = (low - level) / half, (high - level) / half

    def ramp(name, node, cross, rising):
        first, last = (low, high) if rising else (high, low)
        return (f"v{name} {node} 0 pwl(0 {first:.4f} {{{cross} + {rise_low:.4e}}} {first:.4f} "
                f"{{{cross} + {rise_high:.4e}}} {last:.4f})")

    lines = [f"* latch flip times, edges crossing at {level:.3f} V", header,
             f".include {pdk}/{trim.STANDARD_CELLS}",
             f".include {ngspice.ROOT}/spice/front_end.spice",
             trim.SOLVER,
             "vdd vdd 0 {vdd}",
             ramp("sample", "sample", f"{CLOCK_AT:.4e}", True)]
    for k in range(8):
        lines.append(f".param cross_{k} = {CLOCK_AT:.4e}")
    for name, first in (("a", 0), ("b", 4)):
        for k in range(4):
            rising, falling = (k, k + 4) if first == 0 else (k + 4, k)
            cross = f"cross_{k + first}"
            lines.append(ramp(f"{name}{rising}", f"{name}_phase{rising}", cross, True))
            lines.append(ramp(f"{name}{falling}", f"{name}_phase{falling}", cross, False))
        lines.append(conversion.sampler(name, [f"{name}_phase{k}" for k in range(8)], "sample"))
    control = [".control", "set num_threads=1"]
    for k in range(8):
        control += [f"set low_{k} = {CLOCK_AT - FLIP_RANGE:.4e}", f"set high_{k} = {CLOCK_AT + FLIP_RANGE:.4e}"]
    control.append(f"repeat {FLIP_RUNS}")
    for k in range(8):
        control += [f"  let middle = 0.5*($low_{k} + $high_{k})",
                    f"  set middle_{k} = \"$&middle\"",
                    f"  alterparam cross_{k} = $middle_{k}"]
    control += ["  reset", f"  tran 2p {CLOCK_AT + FLIP_RANGE + 1.5e-9:.4e} 0 {conversion.LATCH_MAX_STEP}", "  let half = 0.5*v(vdd)[0]"]
    for k in range(8):
        # outn low means the latch's own phase ended above its complement, so the pair crossed
        # before the flip time
        output = f"{'a' if k < 4 else 'b'}_ln{k}"
        control += [f"  if v({output})[length(v({output})) - 1] < half",
                    f"    set low_{k} = $middle_{k}",
                    "  else",
                    f"    set high_{k} = $middle_{k}",
                    "  end"]
    control.append("end")
    for k in range(8):
        control += [f"let found = 0.5*($low_{k} + $high_{k}) - {CLOCK_AT:.4e}",
                    f"echo \"latch_flip_{k} = $&found\""]
    # Each sampler has its own copy of the clock chain, whose mismatch the core's one chain does
    # not have, so sampler b's clock is measured too and its latches are referred to it.
    control += ["meas tran latch_clock_rise when v(xa.clk_a)=$&half rise=1",
                f"let found = latch_clock_rise - {CLOCK_AT:.4e}",
                "echo \"latch_clock_delay = $&found\"",
                "meas tran latch_clock_rise_b when v(xb.clk_b)=$&half rise=1",
                f"let found = latch_clock_rise_b - {CLOCK_AT:.4e}",
                "echo \"latch_clock_delay_b = $&found\"",
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def slope_at(time, values, at, span=SLOPE_SPAN):
    """Slope of a sampled waveform at a time, by linear interpolation span either side."""
    def value(moment):
        if not time[0] <= moment <= time[-1]:
            raise MeasureError(f"{moment:.3e} lies outside the waveform")
        index = next(i for i in range(1, len(time)) if time[i] >= moment)
        share = (moment - time[index - 1]) / (time[index] - time[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])
    return (value(at + span) - value(at - span)) / (2 * span)


def boundary_shift(k, flips):
    """Time by which the latch that reads boundary k moves it. Latch k (k < 4) flips as
    p_k - p_k+4 rises, later by its own flip time against the mean; at event k >= 4 latch k-4
    flips as its own difference falls, which an offset moves the other way."""
    mean = sum(flips) / len(flips)
    return flips[k] - mean if k < 4 else -(flips[k - 4] - mean)


def widths(events, shifts):
    """Mean width of each fine step, from boundary k to the next boundary, in the order the
    ring makes them. Every period must hold the eight boundaries in the same order."""
    if len(events) < 17:
        raise MeasureError(f"only {len(events)} step events, fewer than two periods")
    order = [k for _, k in events[:8]]
    if sorted(order) != list(range(8)):
        raise MeasureError(f"the first period holds boundaries {order}")
    sums, counts = [0.0] * 8, [0] * 8
    for index in range(len(events) - 1):
        (start, k), (end, following) = events[index], events[index + 1]
        if following != order[(order.index(k) + 1) % 8]:
            raise MeasureError(f"boundary {following} follows {k} at {end:.4e}")
        sums[k] += (end + shifts[following]) - (start + shifts[k])
        counts[k] += 1
    if min(counts) == 0:
        raise MeasureError("a boundary never starts a step")
    return [total / count for total, count in zip(sums, counts)]


def fine_dnl(step_widths):
    """Largest width error against the mean width, in steps, and its sign kept."""
    mean = sum(step_widths) / len(step_widths)
    if mean <= 0:
        raise MeasureError("the mean step width is not positive")
    return max((width / mean - 1.0 for width in step_widths), key=abs)


def wrong_decisions(time, phases, clock, outputs, vdd, window=DECISION_WINDOW, flip=0.0):
    """Latches whose decision disagrees with the sign of their own pair over the window around
    the instant the latches read, the clock's rise plus `flip` (the mean flip time against the
    clock, negative when the buffers make them read the ring before their clock). A pair that
    changes sign in the window is not judged. Returns the count of wrong latches and of
    latches judged."""
    rises = readout.crossings(time, clock, 0.5 * vdd)
    if len(rises) != 1:
        raise MeasureError(f"the latch clock rose {len(rises)} times, expected once")
    sample = rises[0] + flip - window / 2
    wrong = judged = 0
    for k in range(8):
        difference = [a - b for a, b in zip(phases[k], phases[(k + 4) % 8])]
        inside = [d for t, d in zip(time, difference) if sample <= t <= sample + window]
        if not inside:
            raise MeasureError("no samples in the decision window")
        if min(inside) < 0 < max(inside):
            continue
        judged += 1
        positive, negative = outputs[k][-1] > 0.5 * vdd, outputs[k + 8][-1] > 0.5 * vdd
        if positive == negative or positive != (inside[0] > 0):
            wrong += 1
    return wrong, judged


def crossing_level(time, phases, events):
    """Mean level of the two phases of a pair at their crossings."""
    levels = []
    for moment, k in events:
        index = next(i for i in range(1, len(time)) if time[i] >= moment)
        levels.append(0.5 * (phases[k][index] + phases[(k + 4) % 8][index]))
    return sum(levels) / len(levels)


def ring_edges(time, phases, events, start, end):
    """Crossing level, swing between start and end, and mean differential slope of the settled
    ring, the shape that the latch bench gives its edges."""
    level = crossing_level(time, phases, events)
    slopes = [[] for _ in range(8)]
    for moment, k in events:
        difference = [a - b for a, b in zip(phases[k], phases[(k + 4) % 8])]
        slopes[k].append(slope_at(time, difference, moment))
    if min(len(found) for found in slopes) == 0:
        raise MeasureError("a phase pair never crosses in the settled window")
    slope = [sum(found) / len(found) for found in slopes]
    settled = [value for phase in phases for moment, value in zip(time, phase) if start < moment < end]
    return level, min(settled), max(settled), slope


def latch_flips(folder, header, level, low, high, slope):
    """The eight flip times from the latch bench, against its clock edge CLOCK_AT, and the delay
    from that edge to the latch clock crossing half the supply. The flips of sampler b (latches
    4 to 7) are moved by the skew between its latch clock and sampler a's, since the core drives
    all eight latches from one copy of the buffer stage and the bench's two copies differ by
    their own mismatch."""
    text = ngspice.run(latch_deck(header, level, low, high, sum(slope) / len(slope)), folder,
                       "latches")
    found = ngspice.figures(text)
    flips = [found[f"latch_flip_{k}"] for k in range(8)]
    if any(abs(abs(flip) - FLIP_RANGE) < 1e-12 for flip in flips):
        raise MeasureError(f"a latch flip time sits at the end of the search range: {flips}")
    if "latch_clock_delay" not in found or "latch_clock_delay_b" not in found:
        raise MeasureError("the latch bench did not measure both clock edges")
    return refer_to_own_clock(flips, found["latch_clock_delay"], found["latch_clock_delay_b"]), \
        found["latch_clock_delay"]


def refer_to_own_clock(flips, clock_a, clock_b):
    """Flips of latches 4 to 7 (sampler b) moved by the skew of sampler b's clock against sampler
    a's, so that every flip is taken against one clock edge, as in the core."""
    return [flip if k < 4 else flip - (clock_b - clock_a) for k, flip in enumerate(flips)]


def main():
    folder = ngspice.run_folder("phases")
    vdd = ngspice.corner()["vdd"]
    try:
        text = ngspice.run(ring_deck(ngspice.header()), folder, "phases")
        values = ngspice.figures(text)
        if values.get("trim_code", -1) < 0 or values.get("phases_done") != 1:
            raise MeasureError("the trim search found no code, or the phase run did not finish")
        table = readout.read_table(folder / "phases.txt", [*PHASES, CLOCK, *OUTPUTS])
        time = table["time"]
        phases = [table[node] for node in PHASES]
        events = readout.typed_events(time, phases, SETTLE, STOP)
        level, low, high, slope = ring_edges(time, phases, events, SETTLE, STOP)
        flips, clock_delay = latch_flips(folder, ngspice.header(), level, low, high, slope)
        shifts = [boundary_shift(k, flips) for k in range(8)]
        step_widths = widths(events, shifts)
        dnl = fine_dnl(step_widths)
        wrong, judged = wrong_decisions(time, phases, table[CLOCK], [table[node] for node in OUTPUTS], vdd,
                                        flip=sum(flips) / 8 - clock_delay)
        if judged < 6:
            raise MeasureError(f"only {judged} latches could be judged")
    except (ngspice.SimulationError, MeasureError, KeyError, OSError) as failure:
        print(f"phases: {failure}", file=sys.stderr)
        return 1

    print(f"trim_code = {values['trim_code']:g}")
    print(f"crossing_level_v = {level:.4f}")
    for k in range(8):
        print(f"width{k}_ps = {step_widths[k] * 1e12:.2f}")
        print(f"latch_flip{k}_ps = {flips[k] * 1e12:.2f}")
        print(f"slope{k}_v_per_ns = {slope[k] * 1e-9:.3f}")
    print(f"latches_judged = {judged}")
    print(f"wrong_decisions = {wrong}")
    print(f"fine_dnl_signed_steps = {dnl:.4f}")
    print(f"fine_dnl_steps = {abs(dnl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
