import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import conversion  # noqa: E402
import readout  # noqa: E402
import sweep  # noqa: E402

STEP = 200e-12
VDD = 1.8
RELEASE = 1e-9


def ring(events, end, release=RELEASE, points_per_step=20):
    """Time and ideal phases of a ring released at `release` that makes `events` steps of STEP."""
    time = [i * STEP / points_per_step for i in range(int(end / STEP * points_per_step) + 1)]
    phases = [[] for _ in range(8)]
    for t in time:
        state = min(events, max(0, int((t - release) / STEP + 1e-9))) % 8
        for k in range(8):
            # preset state is fine code 0: P0 and P5 to P7 high
            high = (k == 0 or k >= 5) if state == 0 else (state - k) % 8 in (0, 1, 2, 3)
            phases[k].append(VDD if high else 0.0)
    return time, phases


def ramp(time, at, rising=True):
    return [(VDD if t >= at else 0.0) if rising else (0.0 if t >= at else VDD) for t in time]


def table(events, sample_clock, freeze, code, end=12e-9):
    time, phases = ring(events, end)
    found = {"time": time, conversion.SAMPLE: ramp(time, sample_clock), conversion.RUN: ramp(time, RELEASE - 0.05e-9)}
    found[conversion.RUN] = [0.0 if t >= freeze else value for t, value in zip(time, found[conversion.RUN])]
    for k, node in enumerate(conversion.PHASES):
        found[node] = phases[k]
    for bit, node in enumerate(conversion.CODE):
        found[node] = [VDD * ((code >> bit) & 1)] * len(time)
    found["ready"] = ramp(time, end - 1e-9)
    return found


def test_targets_cover_every_fine_code_early_and_late_in_both_regions():
    aims = sweep.targets()
    assert len(aims) == 32 and aims == sorted(aims, reverse=True)
    for base in (0, 124):
        inside = [aim for aim in aims if base <= aim < base + 8]
        assert sorted({int(aim) % 8 for aim in inside}) == list(range(8))
        assert sorted(round(aim % 1, 3) for aim in inside) == [0.1] * 8 + [0.9] * 8


def test_ring_order_accepts_the_ring_and_refuses_a_pair_that_came_back():
    typed = [(index * STEP, (index + 1) % 8) for index in range(12)]
    assert readout.ring_order(typed) == [time for time, _ in typed]
    broken = typed[:5] + [(5 * STEP, 3)] + typed[6:]
    with pytest.raises(readout.MeasureError):
        readout.ring_order(broken)


def test_time_at_inverts_position():
    events = [RELEASE + (index + 1) * STEP * (1 + 0.1 * (index % 3)) for index in range(10)]
    for target in (0.1, 0.9, 3.25, 9.5):
        moment = readout.time_at(events, RELEASE, target)
        assert readout.position(events, RELEASE, moment, STEP) == pytest.approx(target)
    # halfway between the fourth and fifth events, which are 1.1 and 1.2 steps apart
    assert readout.time_at(events, RELEASE, 4.5) == pytest.approx(events[3] + 0.5 * (events[4] - events[3]))
    with pytest.raises(readout.MeasureError):
        readout.time_at(events, RELEASE, 10.2)
    with pytest.raises(readout.MeasureError):
        readout.time_at(events, RELEASE, -0.1)


def test_advance_known_answer():
    events = [RELEASE + (index + 1) * STEP for index in range(20)]
    assert readout.advance(events, RELEASE, RELEASE + 17.4 * STEP, STEP) == pytest.approx(2.6)
    assert readout.advance(events, RELEASE, RELEASE + 18.9 * STEP, STEP) == pytest.approx(1.1)
    # frozen before its first step finished, back at the preset state
    assert readout.advance([], RELEASE, RELEASE + 0.3 * STEP, STEP) == pytest.approx(-0.3)
    with pytest.raises(readout.MeasureError):
        readout.advance(events, RELEASE, RELEASE - STEP, STEP)


def test_measure_reads_code_count_position_and_advance():
    one = conversion.Conversion(start=0.5e-9, stop=2e-9, arm=0.0, read=11.5e-9)
    # sample 5.9 steps after release, the ring frozen 1.1 steps later and resting at step 8
    found = sweep.measure(table(8, RELEASE + 5.9 * STEP, RELEASE + 7.0 * STEP, 13), one, VDD, {"aperture": 0.0, "step": STEP})
    assert found["code"] == 13 and found["expected"] == 5
    assert found["position"] == pytest.approx(5.9, abs=0.06)
    assert found["advance"] == pytest.approx(2.1, abs=0.06)
    assert found["lag"] == pytest.approx(1.1, abs=0.06)
    assert found["latency"] == pytest.approx(RELEASE + 5.9 * STEP - 2e-9, abs=STEP / 10)

    # the same ring read with a later aperture sits further on
    later = sweep.measure(table(8, RELEASE + 5.9 * STEP, RELEASE + 7.0 * STEP, 13), one, VDD,
                          {"aperture": 0.5 * STEP, "step": STEP})
    assert later["position"] == pytest.approx(6.4, abs=0.06) and later["expected"] == 6


def test_measure_fails_without_ready():
    one = conversion.Conversion(start=0.5e-9, stop=2e-9, arm=0.0, read=11.5e-9)
    waves = table(8, RELEASE + 5.9 * STEP, RELEASE + 7.0 * STEP, 13)
    waves["ready"] = [0.0] * len(waves["time"])
    with pytest.raises(readout.MeasureError):
        sweep.measure(waves, one, VDD, {"aperture": 0.0, "step": STEP})


def test_placed_interval_moves_the_stop_by_the_miss():
    events = [RELEASE + (index + 1) * STEP for index in range(20)]
    result = {"events": events, "release": RELEASE, "interval": 3e-9, "sample": RELEASE + 6.3 * STEP}
    assert sweep.placed_interval(result, 6.1) == pytest.approx(3e-9 - 0.2 * STEP)
    assert sweep.placed_interval(result, 6.9) == pytest.approx(3e-9 + 0.6 * STEP)

    # a ring frozen before its first step takes the probe's steps
    frozen = {"events": [], "release": RELEASE, "interval": -0.7e-9, "sample": RELEASE + 0.04 * STEP}
    probe = {"events": [RELEASE + 1.5 * STEP, RELEASE + 2.5 * STEP], "release": RELEASE}
    assert sweep.placed_interval(frozen, 0.1, probe) == pytest.approx(-0.7e-9 + 0.11 * STEP)
    with pytest.raises(readout.MeasureError):
        sweep.placed_interval(frozen, 0.1)


def fake_result(aim, code_offset=0, miss=0.0):
    events = [RELEASE + (index + 1) * STEP for index in range(int(aim) + 3)]
    sample = RELEASE + (aim + miss) * STEP
    return {"code": int(aim + miss) + code_offset, "expected": int(aim + miss), "sample": sample, "latency": 1e-9,
            "release": RELEASE, "events": events, "position": aim + miss, "advance": len(events) - aim - miss,
            "lag": 1.0, "interval": sample - 1e-9}


def run_main(monkeypatch, capsys, tmp_path, results):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sweep.conversion, "calibrate",
                        lambda name, vdd: {"trim_code": 9, "trim_step_ps": 204.0, "step": 204e-12, "aperture": 0.0})
    calls = []

    def run(self, jobs):
        calls.append(jobs)
        return {key: results(key, len(calls)) for key, _, _ in jobs}

    monkeypatch.setattr(sweep.Pool, "run", run)
    status = sweep.main()
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return status, figures, calls, out.err


def test_main_prints_the_worst_error_and_both_ends_of_the_advance(monkeypatch, capsys, tmp_path):
    def results(key, call):
        if key == "probe":
            return fake_result(148.0)
        return fake_result(key, code_offset=8 if key == 5.9 else 0)

    status, figures, calls, _ = run_main(monkeypatch, capsys, tmp_path, results)
    assert status == 0 and len(calls) == 3
    assert [key for key, _, _ in calls[1]] == [4.1, 128.1] and len(calls[2]) == 30
    assert figures["code_error_steps"] == "8"
    assert float(figures["advance_steps"]) == pytest.approx(3 - 0.1, abs=1e-3)
    assert float(figures["advance_min_steps"]) == pytest.approx(3 - 0.9, abs=1e-3)
    assert figures["sample1_target_steps"] == "0.1" and figures["sample32_target_steps"] == "131.9"


def test_main_places_a_miss_again_and_fails_on_a_stray(monkeypatch, capsys, tmp_path):
    def results(key, call):
        if key == "probe":
            return fake_result(148.0)
        # every sample first lands 0.08 step late, 124.9 even in the next code
        if call in (2, 3):
            return fake_result(key, miss=0.08)
        return fake_result(key, miss=0.15 if key == 124.9 else 0.0)

    status, figures, calls, err = run_main(monkeypatch, capsys, tmp_path, results)
    assert len(calls) == 4 and len(calls[3]) == 32
    assert status == 1 and "124.9" in err
    assert "code_error_steps" not in figures


def test_pilot_miss_moves_the_other_targets_of_its_region(monkeypatch, capsys, tmp_path):
    def results(key, call):
        if key == "probe":
            return fake_result(148.0)
        if call == 2:
            # the pilots land 0.1 step late from a Stop 1 ns after the Start
            found = fake_result(key, miss=0.1)
            found["interval"] = 1e-9
            return found
        return fake_result(key)

    _, _, calls, _ = run_main(monkeypatch, capsys, tmp_path, results)
    probe = fake_result(148.0)
    shift = 1e-9 - 0.1 * STEP - sweep.placed_interval(probe, 4.1)
    placed = {key: interval for key, _, interval in calls[2]}
    assert placed[5.9] == pytest.approx(sweep.placed_interval(probe, 5.9) + shift)
    assert sweep.region(131.9) == 124 and sweep.region(7.9) == 0


def test_measure_places_a_sample_before_the_release_before_position_0():
    one = conversion.Conversion(start=0.5e-9, stop=0.2e-9, arm=0.0, read=11.5e-9)
    # run rises a quarter step before the ring moves
    found = sweep.measure(table(1, RELEASE - 0.55 * STEP, RELEASE + 1.2 * STEP, 0), one, VDD, {"aperture": 0.0, "step": STEP})
    assert found["position"] == pytest.approx(-0.3, abs=0.06)
    assert found["expected"] == 0 and found["advance"] == pytest.approx(1.3, abs=0.06)


def test_a_sample_before_the_release_is_a_stray(monkeypatch, capsys, tmp_path):
    def results(key, call):
        if key == "probe":
            return fake_result(148.0)
        return fake_result(key, miss=-0.4 if key == 0.1 else 0.0)

    status, _, _, err = run_main(monkeypatch, capsys, tmp_path, results)
    assert status == 1 and "0.1" in err
