"""Five conversions placed on the ring's own phase crossings.

A probe session first runs the same five conversions with late Stops, and records when
each step of the ring falls after its Start edge and how long the Stop edge takes to reach
the latch clock. The five intervals are then placed from those times, conversion by
conversion, so that each sees the same history of the bias lines as in the probe. The
expected code of each comes from the crossings of the measured run itself, so the error
isolates the readout and the decoder.
"""

import sys

import conversion
import ngspice
import readout

# a probe Stop comes late enough for the target step even at the slowest allowed step
SLOWEST_STEP = 212e-12
PROBE_MARGIN = 2e-9

# The ring's steps after a Start depend a little on how far the bias lines have recovered
# from the last conversion, so the conversions rest long enough to match the probe.
REST = 30e-9

# (step event, offset of the sample from it, reason)
TARGETS = [
    (10, -10e-12, "late in fine code 1, where a long freeze lag would let h toggle"),
    (95, -10e-12, "just before a phase boundary, inner count eleven"),
    (128, -10e-12, "just before the first outer increment"),
    (200, 102e-12, "mid-step"),
    (280, 10e-12, "just after a P0 edge, near 57 ns, where the inner count may lag"),
]


def probe_intervals(targets=TARGETS):
    return [event * SLOWEST_STEP + PROBE_MARGIN for event, _, _ in targets]


def placed_interval(events, start, latency, target):
    """The Stop-to-Start interval that puts the sample at the target, from a probe's step times."""
    event, offset, _ = target
    if event > len(events):
        raise readout.MeasureError(f"the probe saw only {len(events)} steps, not {event}")
    return events[event - 1] + offset - latency - start


def margin(events, sample):
    """Signed distance of the sample from the nearest step event."""
    if not events:
        raise readout.MeasureError("no step events")
    nearest = min(events, key=lambda time: abs(time - sample))
    return sample - nearest


def main():
    vdd = ngspice.corner()["vdd"]
    try:
        probe = conversion.schedule(probe_intervals(), rest=REST)
        values, table = conversion.session("intervals_probe", probe, vdd)
        intervals = []
        for one, target in zip(probe, TARGETS):
            _, _, sample, events = conversion.conversion_result(table, one, vdd, values["aperture"])
            intervals.append(placed_interval(events, one.start, sample - one.stop, target))

        conversions = conversion.schedule(intervals, rest=REST)
        values, table = conversion.session("intervals", conversions, vdd)
        errors, margins, lags = [], [], []
        for one in conversions:
            code, expected, sample, _ = conversion.conversion_result(table, one, vdd, values["aperture"])
            errors.append((code, expected))
            lags.append(conversion.freeze_lag(table, one, sample, vdd, values["step"]))
            all_events = readout.ring_events(table["time"], [table[node] for node in conversion.PHASES], one.start, one.read)
            margins.append(margin(all_events, sample))
    except (ngspice.SimulationError, readout.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"trim_code = {values['trim_code']:g}")
    for index, ((code, expected), interval, distance) in enumerate(zip(errors, intervals, margins), 1):
        print(f"interval{index}_ns = {interval * 1e9:.4f}")
        print(f"code{index} = {code}")
        print(f"expected{index} = {expected}")
        print(f"margin{index}_ps = {distance * 1e12:.1f}")
    print(f"freeze_lag_min_steps = {min(lags):.3f}")
    print(f"freeze_lag_max_steps = {max(lags):.3f}")
    print(f"code_error_steps = {readout.worst_error(errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
