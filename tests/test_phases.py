import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import phases  # noqa: E402
import readout  # noqa: E402

STEP = 204e-12


def ring(widths, periods=4, dt=2e-12, vdd=1.8):
    """Eight phases of a ring whose step events come at the given widths: phase k is a
    sine whose difference with phase k+4 rises through zero at boundary k."""
    period = sum(widths)
    bounds = [sum(widths[:k]) for k in range(8)]
    time = [index * dt for index in range(int(periods * period / dt))]
    phases_ = [[0.5 * vdd + 0.4 * vdd * math.sin(2 * math.pi * (t - bounds[k]) / period) for t in time]
               for k in range(4)]
    phases_ += [[vdd - value for value in phase] for phase in phases_]
    return time, phases_


def test_equal_widths_give_no_dnl():
    time, waves = ring([STEP] * 8)
    events = readout.typed_events(time, waves, 0.0, time[-1])
    first = events[0][1]
    assert [k for _, k in events[:8]] == [(first + k) % 8 for k in range(8)]
    found = phases.widths(events, [0.0] * 8)
    assert all(width == pytest.approx(STEP, rel=1e-3) for width in found)
    assert abs(phases.fine_dnl(found)) < 1e-3


def test_dnl_keeps_the_sign_of_the_worst_width():
    assert phases.fine_dnl([1.0, 1.0, 1.0, 1.3, 1.0, 0.9, 1.0, 1.0]) == pytest.approx(1.3 / 1.025 - 1)
    assert phases.fine_dnl([1.0, 1.0, 1.0, 0.7, 1.0, 1.1, 1.0, 1.0]) == pytest.approx(0.7 / 0.975 - 1)


def test_latch_flip_moves_its_boundary_both_ways():
    # latch 1 flips 10 ps later than the mean of the eight
    flips = [0.0, 80e-12, 0, 0, 0, 0, 0, 0]
    assert phases.boundary_shift(1, flips) == pytest.approx(70e-12)
    assert phases.boundary_shift(5, flips) == pytest.approx(-70e-12)
    assert phases.boundary_shift(2, flips) == pytest.approx(-10e-12)
    assert phases.boundary_shift(6, flips) == pytest.approx(10e-12)


def test_shift_widens_one_step_and_narrows_the_next():
    time, waves = ring([STEP] * 8)
    events = readout.typed_events(time, waves, 0.0, time[-1])
    shifts = [0.0, 20e-12, 0, 0, 0, 0, 0, 0]
    found = phases.widths(events, shifts)
    assert found[0] == pytest.approx(STEP + 20e-12, rel=1e-3)
    assert found[1] == pytest.approx(STEP - 20e-12, rel=1e-3)
    assert phases.fine_dnl(found) == pytest.approx(20 / 204, rel=1e-2)


def test_unequal_ring_widths_are_found():
    widths = [STEP * 1.1, STEP * 0.9] + [STEP] * 6
    time, waves = ring(widths)
    events = readout.typed_events(time, waves, 0.0, time[-1])
    found = phases.widths(events, [0.0] * 8)
    # a sine ring bends the crossings a little, so only the order and rough size are held
    assert found[0] > found[2] > found[1]


def test_widths_need_two_periods_and_the_same_order():
    time, waves = ring([STEP] * 8, periods=1.5)
    events = readout.typed_events(time, waves, 0.0, time[-1])
    with pytest.raises(phases.MeasureError):
        phases.widths(events, [0.0] * 8)
    time, waves = ring([STEP] * 8)
    events = readout.typed_events(time, waves, 0.0, time[-1])
    swapped = list(events)
    swapped[9], swapped[10] = (swapped[9][0], swapped[10][1]), (swapped[10][0], swapped[9][1])
    with pytest.raises(phases.MeasureError):
        phases.widths(swapped, [0.0] * 8)


def test_slope_of_a_ramp():
    time = [k * 1e-12 for k in range(200)]
    assert phases.slope_at(time, [2e9 * t for t in time], 100e-12) == pytest.approx(2e9)
    with pytest.raises(phases.MeasureError):
        phases.slope_at(time, [2e9 * t for t in time], 195e-12)


def test_wrong_decisions_counts_a_swapped_latch():
    vdd = 1.8
    time, waves = ring([STEP] * 8)
    clock = [0.0 if t < 1.0e-9 else vdd for t in time]
    sample = next(t for t in time if t >= 1.0e-9)
    index = time.index(sample)
    outputs = []
    for k in range(8):
        above = waves[k][index] > waves[(k + 4) % 8][index]
        outputs.append([vdd if above else 0.0])
    for k in range(8):
        outputs.append([0.0 if outputs[k][0] else vdd])
    wrong, judged = phases.wrong_decisions(time, waves, clock, outputs, vdd)
    assert wrong == 0 and judged >= 6
    outputs[3], outputs[11] = outputs[11], outputs[3]
    wrong, _ = phases.wrong_decisions(time, waves, clock, outputs, vdd)
    assert wrong == 1
    with pytest.raises(phases.MeasureError):
        phases.wrong_decisions(time, waves, [0.0] * len(time), outputs, vdd)


def test_sampler_b_flips_are_referred_to_its_own_clock():
    flips = [1e-12, 2e-12, 3e-12, 4e-12, 80e-12, 81e-12, 82e-12, 83e-12]
    found = phases.refer_to_own_clock(flips, 300e-12, 375e-12)
    assert found[:4] == flips[:4]
    assert found[4:] == pytest.approx([5e-12, 6e-12, 7e-12, 8e-12])
