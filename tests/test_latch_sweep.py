import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import latch_sweep  # noqa: E402
import readout  # noqa: E402


def decisions(position):
    """Ideal decisions at ring position 0..7: phase k above phase k+4 for four steps after
    boundary k."""
    return [((position - k) % 8) < 4 for k in range(8)]


def test_fine_code_follows_the_ring_position():
    assert [latch_sweep.fine_code(decisions(s)) for s in range(8)] == list(range(8))


def test_pair_that_decided_alike_reads_as_the_earlier_code():
    # latch 1 and its mirror 5 both low between codes 0 and 1: the decoder reads code 0
    found = decisions(1)
    found[1] = False
    assert latch_sweep.fine_code(found) == 0


def test_decide_counts_outputs_between_the_levels():
    vdd = 1.8
    levels = [vdd] * 4 + [0.0] * 4 + [0.0] * 4 + [vdd] * 3 + [0.9]
    found, undecided = latch_sweep.decide(levels, vdd)
    assert found == [True] * 4 + [False] * 4
    assert undecided == 1


def test_equal_boundaries_give_unit_widths():
    period = 1.6e-9
    edges = [(1e-9 + k * period / 8, k) for k in range(8)]
    widths = latch_sweep.widths(edges, period)
    assert widths == pytest.approx([1.0] * 8)
    assert latch_sweep.width_error(widths) == pytest.approx(0.0, abs=1e-9)
    spread, offsets = latch_sweep.line_spread(edges, period)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_a_late_boundary_moves_width_between_neighbours():
    period = 1.6e-9
    step = period / 8
    edges = [(k * step + (0.3 * step if k == 3 else 0.0), k) for k in range(8)]
    widths = latch_sweep.widths(edges, period)
    assert widths[2] == pytest.approx(1.3)
    assert widths[3] == pytest.approx(0.7)
    assert latch_sweep.width_error(widths) == pytest.approx(0.3)
    spread, _ = latch_sweep.line_spread(edges, period)
    assert spread == pytest.approx(0.3)


def test_a_jumped_code_has_no_width():
    period = 1.6e-9
    step = period / 8
    edges = [(k * step, k) for k in range(8) if k != 5]
    widths = latch_sweep.widths(edges, period)
    assert widths[5] == 0.0
    assert widths[4] == pytest.approx(2.0)


def test_the_grid_changes_are_found():
    assert latch_sweep.boundaries([3, 3, 4, 4, 5, 5, 5, 6]) == [1, 3, 6]


def test_points_need_every_stop():
    text = "point 0 " + " ".join(["1.8"] * 16) + "\n"
    assert len(latch_sweep.points(text, 1)[0]) == 16
    with pytest.raises(readout.MeasureError):
        latch_sweep.points(text, 2)
