"""Waveform measurements of the whole-circuit benches."""

import math

FULL_SCALE = 2047


class MeasureError(ValueError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file, keyed by the given names (time first, then one per saved vector)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns")
    columns = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        columns[name] = [row[2 * index + 1] for row in rows]
    return columns


def crossings(time, values, level, rising=True):
    """Interpolated times where values cross level in one direction."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a waveform needs at least two points and one value per time")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def average(time, values, start, end):
    """Time average of a sampled waveform between start and end (trapezoids)."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the window {start:.3e} to {end:.3e} lies outside the waveform")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        total += 0.5 * (at_left + at_right) * (right - left)
    return total / (end - start)


def typed_events(time, phases, start, end):
    """The ring's step events in (start, end] as (time, k): phase k rising through phase k+4."""
    if len(phases) != 8:
        raise MeasureError("the ring has eight phases")
    events = []
    for k in range(8):
        difference = [a - b for a, b in zip(phases[k], phases[(k + 4) % 8])]
        events.extend((t, k) for t in crossings(time, difference, 0.0) if start < t <= end)
    return sorted(events)


def ring_events(time, phases, start, end):
    """Times of the ring's step events in (start, end]."""
    return [t for t, _ in typed_events(time, phases, start, end)]


def read_code(bits, vdd):
    """The output word from its bit voltages, LSB first. A bit between 30% and 70% of the supply is no logic level."""
    code = 0
    for position, volts in enumerate(bits):
        if math.isnan(volts) or 0.3 * vdd < volts < 0.7 * vdd:
            raise MeasureError(f"code bit {position} sits at {volts:.3f} V, no logic level")
        code |= (volts >= 0.5 * vdd) << position
    return code


def worst_error(pairs):
    """Largest |code - expected| over (code, expected) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no conversion to judge")
    return max(abs(code - expected) for code, expected in pairs)


def settled_step(rises, first, last):
    """Step from the P0 rises between first and last: whole periods over eight steps each."""
    inside = [time for time in rises if first < time < last]
    if len(inside) < 3:
        raise MeasureError(f"only {len(inside)} P0 rises between {first:.3e} and {last:.3e}")
    return (inside[-1] - inside[0]) / (len(inside) - 1) / 8


def position(events, release, sample, step):
    """The ring's position at the sample in steps: the events up to it, plus the share of the
    step in progress. The step in progress ends at the next event where the ring made one
    before it froze, else it is taken as `step`. Release counts as position 0."""
    if sample < release:
        raise MeasureError("the sample comes before the release")
    if step <= 0:
        raise MeasureError("the step must be positive")
    done = [time for time in events if release < time <= sample]
    later = [time for time in events if time > sample]
    last = done[-1] if done else release
    span = (later[0] - last) if later else step
    return len(done) + min((sample - last) / span, 1.0)


def interval_error(code, zero_position, interval, step):
    """Code error against the interval: the code plus one half, less the ring's position at
    the zero-interval sample plus the interval over the step. An exact readout of a ring that
    runs at the step reads within half a step whatever the offset's fraction. Past the top
    code the converter overflows, and full scale is the right reading."""
    position = zero_position + interval / step
    if code == FULL_SCALE and position >= FULL_SCALE:
        return 0.0
    return code + 0.5 - position


def ring_error(code, expected):
    """Code error against the ring's own steps before the sample. An overflow freezes the ring
    a few steps past full scale, which reads as full scale."""
    if code == FULL_SCALE and expected >= FULL_SCALE:
        return 0
    return code - expected


def ring_order(typed):
    """Times of typed events (time, k) that must run in the ring's order from release: the
    first is pair 1, then 2 and on round the ring. A pair that crossed and came back breaks it."""
    for index, (time, k) in enumerate(typed):
        if k != (index + 1) % 8:
            raise MeasureError(f"step {index + 1} at {time:.4e} s is pair {k}, not pair {(index + 1) % 8}")
    return [time for time, _ in typed]


def time_at(events, release, position):
    """The time at which the ring reached a position in steps, the inverse of `position`: between
    two events it moves at a constant rate."""
    whole = math.floor(position)
    if position < 0 or whole + 1 > len(events):
        raise MeasureError(f"the ring never reached step {whole + 1}, only {len(events)}")
    before = release if whole == 0 else events[whole - 1]
    return before + (position - whole) * (events[whole] - before)


def advance(events, release, sample, step):
    """Steps from the ring's position at the sample to its last event, lag and coast together. A
    ring frozen before its first step finished falls back to the preset state, position 0."""
    return len(events) - position(events, release, sample, step)
