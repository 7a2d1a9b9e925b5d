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
