import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import readout  # noqa: E402

STEP = 204e-12


def ring_waveforms(events, end, points_per_step=20, vdd=1.8):
    """Ideal square phases of a ring released at time 0: event k raises phase k mod 8."""
    time = [i * STEP / points_per_step for i in range(int(end / STEP * points_per_step) + 1)]
    phases = []
    for k in range(8):
        wave = []
        for t in time:
            count = sum(1 for i in range(events) if (i + 1) * STEP <= t)
            state = count % 8
            # preset state is fine code 0: P0 high, P1..P4 low, P5..P7 high
            high = (k == 0 or k >= 5) if state == 0 else _high(k, state)
            wave.append(vdd if high else 0.0)
        phases.append(wave)
    return time, phases


def _high(k, state):
    # after event e (1..7), phases e-3 .. e are high (mod 8), four in all
    return (state - k) % 8 in (0, 1, 2, 3)


def test_events_counts_every_step():
    time, phases = ring_waveforms(events=20, end=30 * STEP)
    events = readout.ring_events(time, phases, 0.0, 30 * STEP)
    assert len(events) == 20
    assert events[0] == pytest.approx(STEP, abs=STEP / 10)
    assert events[9] - events[8] == pytest.approx(STEP, abs=STEP / 10)


def test_events_before_sample():
    time, phases = ring_waveforms(events=20, end=30 * STEP)
    sample = 7.5 * STEP
    assert len(readout.ring_events(time, phases, 0.0, sample)) == 7
    assert len(readout.ring_events(time, phases, 0.0, 3.5 * STEP)) == 3


def test_events_need_eight_phases():
    time, phases = ring_waveforms(events=4, end=6 * STEP)
    with pytest.raises(readout.MeasureError):
        readout.ring_events(time, phases[:7], 0.0, 6 * STEP)


def test_crossings_direction_and_interpolation():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert readout.crossings(time, values, 0.5) == pytest.approx([0.5, 2.5])
    assert readout.crossings(time, values, 0.5, rising=False) == pytest.approx([1.5])


def test_crossings_reject_mismatched_input():
    with pytest.raises(readout.MeasureError):
        readout.crossings([0.0, 1.0], [0.0], 0.5)


def test_read_code_lsb_first():
    assert readout.read_code([1.8, 0.0, 1.8] + [0.0] * 8, 1.8) == 5
    assert readout.read_code([1.8] * 11, 1.8) == 2047


def test_read_code_rejects_mid_level_and_nan():
    with pytest.raises(readout.MeasureError):
        readout.read_code([0.9] + [0.0] * 10, 1.8)
    with pytest.raises(readout.MeasureError):
        readout.read_code([math.nan] + [0.0] * 10, 1.8)


def test_worst_error_both_orders():
    assert readout.worst_error([(10, 10), (12, 9)]) == 3
    assert readout.worst_error([(12, 9), (10, 10)]) == 3
    assert readout.worst_error([(5, 7), (4, 4)]) == 2
    with pytest.raises(readout.MeasureError):
        readout.worst_error([])


def test_read_table(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    table = readout.read_table(path, ["a", "b"])
    assert table["time"] == [0.0, 1e-9]
    assert table["b"] == [2.0, 4.0]


def test_read_table_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 1 0 2\n 1e-9 x 1e-9 4\n")
    with pytest.raises(readout.MeasureError):
        readout.read_table(path, ["a", "b"])
    path.write_text(" 0 1 0\n")
    with pytest.raises(readout.MeasureError):
        readout.read_table(path, ["a", "b"])
    path.write_text("")
    with pytest.raises(readout.MeasureError):
        readout.read_table(path, ["a", "b"])


def test_settled_step_from_p0_rises():
    rises = [1e-9 + k * 1.632e-9 for k in range(20)]
    assert readout.settled_step(rises, 5e-9, 30e-9) == pytest.approx(204e-12)
    with pytest.raises(readout.MeasureError):
        readout.settled_step(rises, 25e-9, 28e-9)


def test_position_counts_steps_and_the_share_in_progress():
    release, step = 1.0e-9, 0.2e-9
    events = [release + 0.3e-9 + k * step for k in range(5)]
    # two events done, a quarter of the way to the third
    assert readout.position(events, release, events[1] + 0.05e-9, step) == pytest.approx(2.25)
    # before the first event the share runs from the release
    assert readout.position(events, release, release + 0.15e-9, step) == pytest.approx(0.5)
    # the ring froze: the last share is taken against the step, at most one
    assert readout.position(events, release, events[-1] + 0.1e-9, step) == pytest.approx(5.5)
    assert readout.position(events, release, events[-1] + 0.5e-9, step) == pytest.approx(6.0)
    with pytest.raises(readout.MeasureError):
        readout.position(events, release, release - 1e-12, step)
    with pytest.raises(readout.MeasureError):
        readout.position(events, release, events[0], 0.0)


def test_interval_error_is_signed_and_scaled_by_the_step():
    # zero sample at 1.9 steps, 60 ns at 204 ps is 294.12 steps on top
    assert readout.interval_error(296, 1.9, 60e-9, 204e-12) == pytest.approx(296.5 - 1.9 - 60e-9 / 204e-12)
    assert readout.interval_error(296, 1.9, 60e-9, 204e-12) == pytest.approx(0.4824, abs=1e-3)
    assert readout.interval_error(294, 1.9, 60e-9, 204e-12) == pytest.approx(-1.5176, abs=1e-3)
    # a ring at half the step would double the count
    assert readout.interval_error(296, 1.9, 60e-9, 102e-12) < -290


def test_overflow_reads_full_scale_only_past_it():
    assert readout.interval_error(2047, 1.5, 420e-9, 204e-12) == 0.0
    assert readout.interval_error(2047, 1.5, 400e-9, 204e-12) == pytest.approx(2047.5 - 1.5 - 400e-9 / 204e-12)
    assert readout.interval_error(2046, 1.5, 420e-9, 204e-12) == pytest.approx(2046.5 - 1.5 - 420e-9 / 204e-12)
    assert readout.ring_error(2047, 2050) == 0
    assert readout.ring_error(2046, 2050) == -4
    assert readout.ring_error(2047, 2040) == 7
