"""Conversions placed on the ring's own phase crossings and on the first inner wrap.

The trim search runs first. A probe session then runs the same sequence of conversions as the
final one, each with its Stop a little after its target at the trimmed step, and records when
each step of the ring falls after its Start edge, how long the Stop edge takes to reach the
latch clock, and how long it takes to freeze the ring. The final session places each
conversion from its own probe. Both sessions open with a zero-interval conversion, the
reference of the error against the interval.
"""

import sys

import conversion
import ngspice
import readout

# Each probe stops one ring period after its target. The Stop then meets the bias lines at the
# same point of their ripple as in the final session, which moves the Stop-to-sample and
# Stop-to-freeze latencies by up to 25 ps at ff_hot. The ring's position after Start also moves
# with the length of the conversions before it, so the margin is kept to that one period.
PROBE_PERIODS = 1
REST = 10e-9

# (step event, offset of the sample from it, reason)
TARGETS = [
    (10, -10e-12, "late in fine code 1, where a long freeze lag would let h toggle"),
    (14, -10e-12, "late in fine code 5, where a long freeze lag would let the inner count step"),
    (95, -10e-12, "just before a phase boundary, inner count eleven"),
    (128, -10e-12, "just before the first outer increment"),
    (200, 102e-12, "mid-step"),
    (280, 10e-12, "just after a P0 edge, near 57 ns, where the inner count may lag"),
]

# The first inner wrap is the sixteenth P0 rise after release (P0 is high in the preset
# state). These conversions freeze the ring at that edge, offset by these amounts.
WRAP_RISE = 16
WRAP_OFFSETS = [-5e-12, 5e-12]
WRAP_WINDOW = 15e-12

# A target is kept within this of its aim, so a sample aimed 10 ps from a step event stays within
# 20 ps of it. A session that misses is placed again once from its own waveforms.
PLACE_WINDOW = 10e-12
PLACEMENT_RETRIES = 1

# The bias lines recover slowly from each conversion, and the ring runs up to 0.6% faster
# after a few of them than the trim search saw. The longest conversions therefore come
# first, where that error, which grows with the interval, is smallest.
ORDER = [("target", 5), ("target", 4), ("wrap", 0), ("wrap", 1), ("target", 3), ("target", 2), ("target", 1),
         ("target", 0)]


def probe_intervals(step, order=ORDER):
    """A zero-interval conversion, then each target and each wrap in order, with its Stop one ring
    period after it at the trimmed step."""
    events = [TARGETS[index][0] if kind == "target" else 8 * WRAP_RISE for kind, index in order]
    return [0.0] + [(event + 8 * PROBE_PERIODS) * step for event in events]


def placed_interval(events, start, latency, target):
    """The Stop-to-Start interval that puts the sample at the target, from a probe's step times."""
    event, offset, _ = target
    if event > len(events):
        raise readout.MeasureError(f"the probe saw only {len(events)} steps, not {event}")
    return events[event - 1] + offset - latency - start


def wrap_rise(rises, release, count=WRAP_RISE):
    """The P0 rise that wraps the inner counter: rise `count` after release."""
    after = [time for time in rises if time > release]
    if len(after) < count:
        raise readout.MeasureError(f"only {len(after)} P0 rises after release, not {count}")
    return after[count - 1]


def margin(events, sample):
    """Signed distance of the sample from the nearest step event."""
    if not events:
        raise readout.MeasureError("no step events")
    nearest = min(events, key=lambda time: abs(time - sample))
    return sample - nearest


def p0_rises(table, vdd):
    return readout.crossings(table["time"], table[conversion.PHASES[0]], 0.5 * vdd)


def placement(table, conversions, vdd, values):
    """The intervals that put each conversion of a session on its target, from that session's own
    step times and latencies, and how far each sample or freeze missed its target there."""
    rises = p0_rises(table, vdd)
    intervals, misses = [0.0], []
    for one, (kind, index) in zip(conversions[1:], ORDER):
        if kind == "target":
            # every step before the freeze, since a placed sample comes just before its target
            _, _, sample, _ = conversion.conversion_result(table, one, vdd, values["aperture"])
            events = readout.ring_events(table["time"], [table[node] for node in conversion.PHASES], one.start, one.read)
            interval = placed_interval(events, one.start, sample - one.stop, TARGETS[index])
        else:
            edge = wrap_rise(rises, conversion.release(table, one, vdd))
            latency = conversion.freeze_time(table, one, vdd) - one.stop
            interval = edge + WRAP_OFFSETS[index] - latency - one.start
        intervals.append(interval)
        misses.append((kind, one.stop - one.start - interval))
    return intervals, misses


def on_target(misses):
    """Every target within PLACE_WINDOW of where it was aimed, and at least one wrap within
    WRAP_WINDOW of its edge."""
    targets = [abs(miss) <= PLACE_WINDOW for kind, miss in misses if kind == "target"]
    wraps = [abs(miss) <= WRAP_WINDOW - max(abs(offset) for offset in WRAP_OFFSETS)
             for kind, miss in misses if kind == "wrap"]
    return all(targets) and any(wraps)


def main():
    vdd = ngspice.corner()["vdd"]
    try:
        values = conversion.calibrate("intervals_trim", vdd)
        probe = conversion.schedule(probe_intervals(values["step"]), rest=REST)
        _, table = conversion.session("intervals_probe", probe, vdd, known=values)
        intervals, _ = placement(table, probe, vdd, values)

        # The first placed session serves as a second probe if it missed. Its Stops already sit
        # at their targets, so its latencies and history are those of the session placed from it.
        for attempt in range(1 + PLACEMENT_RETRIES):
            conversions = conversion.schedule(intervals, rest=REST)
            _, table = conversion.session("intervals", conversions, vdd, known=values)
            intervals, misses = placement(table, conversions, vdd, values)
            if on_target(misses):
                break
        print(f"placement_sessions = {attempt + 1}")
        zero_position, every = conversion.errors(table, conversions, vdd, values)
        slots = {key: position for position, key in enumerate(ORDER, 1)}
        placed = [conversions[slots[("target", index)]] for index in range(len(TARGETS))]
        found = [every[slots[("target", index)]] for index in range(len(TARGETS))]
        wrap_placed = [conversions[slots[("wrap", index)]] for index in range(len(WRAP_OFFSETS))]
        wrap_found = [every[slots[("wrap", index)]] for index in range(len(WRAP_OFFSETS))]
        lags, margins = [], []
        for one, result in zip(placed, found):
            lags.append(conversion.freeze_lag(table, one, result["sample"], vdd, values["step"]))
            events = readout.ring_events(table["time"], [table[node] for node in conversion.PHASES], one.start, one.read)
            margins.append(margin(events, result["sample"]))
        longest = max(placed, key=lambda one: one.stop - one.start)
        step = conversion.ring_step(table, longest, found[placed.index(longest)]["sample"], vdd)

        rises = p0_rises(table, vdd)
        offsets = []
        for one in wrap_placed:
            edge = wrap_rise(rises, conversion.release(table, one, vdd))
            offsets.append(conversion.freeze_time(table, one, vdd) - edge)
        error, ring, interval = conversion.worst(found)
        wrap_error, _, _ = conversion.worst(wrap_found)
    except (ngspice.SimulationError, readout.MeasureError) as failure:
        print(failure, file=sys.stderr)
        return 1

    print(f"trim_code = {values['trim_code']:g}")
    print(f"trim_step_ps = {values['trim_step_ps']:.2f}")
    print(f"ring_step_ps = {step * 1e12:.2f}")
    print(f"zero_code = {every[0]['code']}")
    print(f"zero_position_steps = {zero_position:.3f}")
    for index, (one, result, distance) in enumerate(zip(placed, found, margins), 1):
        print(f"interval{index}_ns = {(one.stop - one.start) * 1e9:.4f}")
        print(f"code{index} = {result['code']}")
        print(f"expected{index} = {result['expected']}")
        print(f"interval_error{index}_steps = {result['interval']:.3f}")
        print(f"margin{index}_ps = {distance * 1e12:.1f}")
    for index, (one, result, offset) in enumerate(zip(wrap_placed, wrap_found, offsets), 1):
        print(f"wrap{index}_interval_ns = {(one.stop - one.start) * 1e9:.4f}")
        print(f"wrap{index}_code = {result['code']}")
        print(f"wrap{index}_expected = {result['expected']}")
        print(f"wrap{index}_interval_error_steps = {result['interval']:.3f}")
        print(f"wrap{index}_freeze_offset_ps = {offset * 1e12:.1f}")
    print(f"freeze_lag_min_steps = {min(lags):.3f}")
    print(f"freeze_lag_max_steps = {max(lags):.3f}")
    print(f"code_error_ring_steps = {ring:g}")
    print(f"code_error_interval_steps = {interval:.3f}")
    print(f"code_error_steps = {error:.3f}")
    if not any(abs(offset) <= WRAP_WINDOW for offset in offsets):
        # the figures above are printed for the record, but the wrap case was not run
        print("no wrap conversion froze within 15 ps of the wrap edge", file=sys.stderr)
        return 1
    print(f"wrap_error_steps = {wrap_error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
