import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import conversion  # noqa: E402
import intervals  # noqa: E402
import readout  # noqa: E402
import zero  # noqa: E402


def test_offset_takes_zero_code_when_positive():
    assert zero.offset(2, 6) == 2
    assert zero.offset(1, 9) == 1


def test_offset_shows_negative_offset():
    # sampling two steps before release: zero interval reads 0, four steps read 2
    assert zero.offset(0, 2) == -2
    assert zero.offset(0, 4) == 0


def test_average_of_a_ramp_and_a_step():
    time = [0.0, 1.0, 2.0, 3.0]
    assert readout.average(time, [0.0, 1.0, 2.0, 3.0], 0.0, 2.0) == pytest.approx(1.0)
    assert readout.average(time, [1.0, 1.0, 3.0, 3.0], 0.5, 1.5) == pytest.approx(1.25)
    assert readout.average(time, [2.0, 2.0, 2.0, 2.0], 0.25, 2.75) == pytest.approx(2.0)


def test_average_rejects_window_outside():
    with pytest.raises(readout.MeasureError):
        readout.average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


def test_placed_interval_follows_the_probe():
    step = 200e-12
    start = 1e-9
    events = [start + 0.5e-9 + k * step for k in range(1, 301)]
    assert intervals.placed_interval(events, start, 0.3e-9, (9, 10e-12, "")) == pytest.approx(
        0.5e-9 + 9 * step + 10e-12 - 0.3e-9)
    assert intervals.placed_interval(events, start, 0.3e-9, (128, -10e-12, "")) == pytest.approx(
        0.5e-9 + 128 * step - 10e-12 - 0.3e-9)


def test_placed_interval_needs_enough_steps():
    with pytest.raises(readout.MeasureError):
        intervals.placed_interval([1e-9, 2e-9], 0.0, 0.0, (5, 0.0, ""))


def test_probe_stops_come_one_period_after_the_target_step():
    step = 204e-12
    probes = intervals.probe_intervals(step)
    assert probes[0] == 0.0
    assert len(probes) == 1 + len(intervals.TARGETS) + len(intervals.WRAP_OFFSETS)
    for interval, (kind, index) in zip(probes[1:], intervals.ORDER):
        event = intervals.TARGETS[index][0] if kind == "target" else 128
        assert interval == pytest.approx((event + 8) * step, abs=1e-15)
    # a slower ring stops later
    assert intervals.probe_intervals(210e-12)[1] > probes[1]


def test_order_holds_every_conversion_once_longest_first():
    keys = intervals.ORDER
    assert sorted(index for kind, index in keys if kind == "target") == list(range(len(intervals.TARGETS)))
    assert sorted(index for kind, index in keys if kind == "wrap") == list(range(len(intervals.WRAP_OFFSETS)))
    longest = max(range(len(intervals.TARGETS)), key=lambda index: intervals.TARGETS[index][0])
    assert keys[0] == ("target", longest)


def test_wrap_rise_counts_from_release():
    rises = [0.5e-9 + k * 1.6e-9 for k in range(30)]
    assert intervals.wrap_rise(rises, 1.0e-9) == pytest.approx(0.5e-9 + 16 * 1.6e-9)
    assert intervals.wrap_rise(rises, 0.0) == pytest.approx(0.5e-9 + 15 * 1.6e-9)
    with pytest.raises(readout.MeasureError):
        intervals.wrap_rise(rises[:10], 0.0)


def test_worst_takes_either_error():
    found = [{"ring": 0, "interval": -0.7}, {"ring": 1, "interval": 0.2}]
    assert conversion.worst(found) == (1, 1, pytest.approx(0.7))
    assert conversion.worst(list(reversed(found))) == (1, 1, pytest.approx(0.7))
    found = [{"ring": 0, "interval": 1.4}, {"ring": -1, "interval": 0.1}]
    assert conversion.worst(found)[0] == pytest.approx(1.4)
    with pytest.raises(readout.MeasureError):
        conversion.worst([])


def test_margin_is_signed_both_ways():
    events = [1.0, 2.0, 3.0]
    assert intervals.margin(events, 2.1) == pytest.approx(0.1)
    assert intervals.margin(events, 1.9) == pytest.approx(-0.1)
    with pytest.raises(readout.MeasureError):
        intervals.margin([], 1.0)


def test_schedule_spacing_and_order():
    plan = conversion.schedule([5e-9, -0.2e-9])
    assert plan[0].start == pytest.approx(5e-9)
    assert plan[0].stop == pytest.approx(10e-9)
    assert plan[1].arm > plan[0].read
    assert plan[1].stop < plan[1].start
    assert plan[1].read > plan[1].start


def test_pulses_give_monotonic_pwl():
    text = conversion.pulses([3e-9, 1e-9], 1e-9, 1.8)
    times = [float(word) for word in text[4:-1].split()[0::2]]
    assert times == sorted(times)
    assert text.startswith("pwl(0.000000e+00 0")


def test_johnson_count_both_halves():
    import long_wait
    assert long_wait.johnson_count([False] * 8) == 0
    assert long_wait.johnson_count([True, True, True] + [False] * 5) == 3
    assert long_wait.johnson_count([True] * 8) == 8
    assert long_wait.johnson_count([False, False] + [True] * 6) == 10
    assert long_wait.johnson_count([False] * 7 + [True]) == 15
    with pytest.raises(readout.MeasureError):
        long_wait.johnson_count([True, False, True] + [False] * 5)


def test_expected_counter_bits():
    import long_wait
    assert long_wait.expected_bits(0, 0) == (0, 0, 0)
    assert long_wait.expected_bits(8, 9) == (8, 1, 1)
    assert long_wait.expected_bits(17, 17) == (1, 1, 1)
    assert long_wait.expected_bits(24, 24) == (8, 0, 0)


def test_placement_needs_every_target_and_one_wrap():
    good = [("target", 4e-12), ("target", -9e-12), ("wrap", 30e-12), ("wrap", -2e-12)]
    assert intervals.on_target(good)
    assert not intervals.on_target([("target", 11e-12)] + good[1:])
    assert not intervals.on_target(good[:2] + [("wrap", 30e-12), ("wrap", -12e-12)])
    assert intervals.on_target(good[:2] + [("wrap", 10e-12)])
