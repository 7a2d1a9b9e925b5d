import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import agree  # noqa: E402
import model  # noqa: E402
import phases  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
STEP = 204e-12


def flat(hits=100, ends=5000):
    counts = [hits] * model.CODES
    counts[0] = counts[-1] = ends
    return counts


# code density

def test_wide_then_narrow_code():
    hits = flat()
    hits[100], hits[1000] = 150, 50
    dnl, inl = model.linearity(hits)
    assert dnl[100 - 1] == pytest.approx(0.5)
    assert dnl[1000 - 1] == pytest.approx(-0.5)
    assert model.worst(dnl, first=1)[0] in (pytest.approx(0.5), pytest.approx(-0.5))
    # transitions above the wide code come late until the narrow one takes it back
    assert inl[101 - 1] == pytest.approx(0.5)
    assert inl[1000 - 1] == pytest.approx(0.5)
    assert inl[1001 - 1] == pytest.approx(0.0, abs=1e-12)
    assert model.worst(inl, first=1) == (pytest.approx(0.5), 101)


def test_narrow_then_wide_code():
    hits = flat()
    hits[100], hits[1000] = 70, 130
    dnl, inl = model.linearity(hits)
    assert model.worst(dnl, first=1) == (pytest.approx(-0.3), 100)
    value, transition = model.worst(inl, first=1)
    assert value == pytest.approx(-0.3) and 101 <= transition <= 1000


def test_worst_keeps_sign_in_both_orders():
    assert model.worst([0.1, -0.4, 0.3]) == (-0.4, 1)
    assert model.worst([0.1, 0.4, -0.3]) == (0.4, 1)
    assert model.worst([0.2, -0.1], first=5) == (0.2, 5)


def test_end_bins_are_left_out():
    hits = flat(ends=10 ** 6)
    hits[0], hits[-1] = 3, 10 ** 7
    dnl, inl = model.linearity(hits)
    assert len(dnl) == model.CODES - 2
    assert max(abs(value) for value in dnl) < 1e-12
    assert max(abs(value) for value in inl) < 1e-12


def test_endpoint_fit_of_a_ramp():
    ramp = [10.0 + 2.5 * index for index in range(20)]
    assert max(abs(value) for value in model.endpoint_fit(ramp)) < 1e-12
    ramp[5] += 1.25
    residual = model.endpoint_fit(ramp)
    assert residual[5] == pytest.approx(0.5)
    assert residual[0] == residual[-1] == 0
    with pytest.raises(model.MeasureError):
        model.endpoint_fit(list(reversed(ramp)))


def test_missing_code_reads_minus_one():
    hits = flat()
    hits[7] = 0
    dnl, _ = model.linearity(hits)
    assert model.worst(dnl, first=1) == (pytest.approx(-1.0, abs=1e-3), 7)


# sweep

def test_sweep_with_one_reversal():
    sweep = [(-100.0, 0), (0.0, 1), (100.0, 2), (200.0, 1), (300.0, 2), (400.0, 3)]
    assert model.reversals(sweep) == 1
    assert model.reversals([(-100.0, 0), (0.0, 1), (100.0, 1), (200.0, 3)]) == 0


def test_sweep_must_rise_and_span():
    with pytest.raises(model.MeasureError):
        model.reversals([(0.0, 1), (0.0, 2)])
    with pytest.raises(model.MeasureError):
        model.sweep_span([(-25.0, 0), (0.0, 1), (25.0, 2)], 25.0)
    full = [(-25.0 + 25.0 * index, min(index, model.CODES - 1)) for index in range(model.CODES + 2)]
    model.sweep_span(full, 25.0)
    with pytest.raises(model.MeasureError):
        model.sweep_span(full, 20.0)


# single shots

def test_sigma_excludes_quantization():
    shots = [(1960 + index % 3, 1960.4 + (0.2 if index % 2 else -0.2), 1960.4) for index in range(2000)]
    sigma, mean_code = model.single_shot(shots)
    assert sigma == pytest.approx(0.2, rel=1e-3)
    assert mean_code == pytest.approx(1961, abs=0.01)


# release drift

def test_drift_fit_known_answers():
    ages = [0.2e-9 + 0.2e-9 * index for index in range(90)]
    for amplitude, tau in ((40e-12, 3e-9), (-25e-12, 0.8e-9)):
        errors = [amplitude * math.exp(-age / tau) for age in ages]
        found, found_tau = model.fit_drift(ages, errors)
        assert found == pytest.approx(amplitude, rel=1e-4)
        assert found_tau == pytest.approx(tau, rel=1e-4)


def test_drift_over_before_the_first_event_takes_the_shortest_tau():
    ages = [0.0] + [0.2e-9 * index for index in range(1, 90)]
    errors = [18e-12] + [0.0] * 89
    found, found_tau = model.fit_drift(ages, errors)
    assert found_tau == pytest.approx(20e-12)
    assert found == pytest.approx(18e-12, rel=1e-6)


def test_drift_fit_refuses_a_constant_error():
    ages = [0.2e-9 * index for index in range(1, 90)]
    with pytest.raises(model.MeasureError):
        model.fit_drift(ages, [10e-12] * len(ages))


def synthetic_events(release, delay, widths, amplitude, tau, end=40e-9):
    """Step events of a ring whose pair 0 rise n comes at release + delay + 8 n steps, boundary k
    the sum of the widths before it later, every event late by the drift at its own time."""
    period = sum(widths)
    events = []
    for m in range(1, 10000):
        settled = release + delay + (m // 8) * period + sum(widths[:m % 8])
        time = settled
        for _ in range(200):
            time = settled + amplitude * math.exp(-(time - release) / tau)
        if time > end:
            break
        events.append((time, m % 8))
    return events


def test_block_extraction_on_synthetic_events():
    # a ring at position 0 at release, whose first steps are slow
    widths = [STEP * (1 + 0.05 * math.sin(k)) for k in range(8)]
    release = 1.6e-9
    events = synthetic_events(release, 300e-12, widths, -300e-12, 1e-9)
    found = model.numbered(events)
    assert found[0][0] == 1
    intercept, period = model.settled_line(found, 20e-9)
    assert period == pytest.approx(sum(widths), rel=1e-9)
    assert intercept - release == pytest.approx(300e-12, abs=0.01e-12)
    residuals = model.deviations(found, intercept, period, widths)
    amplitude, tau, worst_error = model.release_drift(residuals, release, intercept, 20e-9)
    assert amplitude == pytest.approx(-300e-12, rel=1e-3)
    assert tau == pytest.approx(1e-9, rel=1e-3)
    assert worst_error < 0.1e-12


def test_drift_never_runs_the_ring_backwards():
    ages = [0.1e-9 * index for index in range(40)]
    errors = [-600e-12 * math.exp(-age / 300e-12) for age in ages]
    amplitude, tau = model.fit_drift(ages, errors)
    assert amplitude == pytest.approx(-tau)


def test_numbering_refuses_an_event_out_of_order():
    events = synthetic_events(1.6e-9, 420e-12, [STEP] * 8, 0.0, 1e-9)
    swapped = list(events)
    swapped[20], swapped[21] = (swapped[20][0], swapped[21][1]), (swapped[21][0], swapped[20][1])
    with pytest.raises(model.MeasureError):
        model.numbered(swapped)
    with pytest.raises(model.MeasureError):
        model.numbered([(t, k) for t, k in events if k != 0])


# core timing

def step_wave(time, at, high_first, vdd=1.8):
    return [(0.0 if t >= at else vdd) if high_first else (vdd if t >= at else 0.0) for t in time]


def test_core_timing_leaves_out_a_latch_at_its_crossing():
    time = [k * 1e-12 for k in range(3000)]
    stop_edge, clock, flip = 0.5e-9, 1.7e-9, 110e-12
    table = {"time": time, model.RUN: step_wave(time, 1.95e-9, True)}
    for node in model.CLOCKS:
        table[node] = step_wave(time, clock, False)
    for k in range(4):
        table[model.PHASES[k]] = [1.2] * len(time)
        table[model.PHASES[k + 4]] = [0.4] * len(time)
        table[f"ln{k}"] = table[f"ln{k + 4}"] = [1.8] * len(time)
        table[f"lp{k}"] = table[f"lp{k + 4}"] = step_wave(time, clock + 120e-12, True)
    # pair 2 crosses at its flip instant, and latch 2 and its mirror 6 decide late
    table[model.PHASES[2]] = step_wave(time, clock + flip, False)
    table[model.PHASES[6]] = [0.9] * len(time)
    table["lp2"] = table["lp6"] = step_wave(time, clock + 230e-12, True)
    found = model.core_timing(table, 1.8, stop_edge, flip)
    assert found["clock"] - stop_edge == pytest.approx(1.2e-9, abs=1.5e-12)
    assert found["freeze"] - stop_edge == pytest.approx(1.45e-9, abs=1.5e-12)
    assert found["decision"] == pytest.approx(120e-12, abs=1.5e-12)
    assert found["decision_latches"] == 6
    assert found["slowest_decision"] == pytest.approx(230e-12, abs=1.5e-12)
    table["ln2"] = step_wave(time, clock + 150e-12, True)
    assert model.core_timing(table, 1.8, stop_edge, flip)["decision_latches"] == 6
    table["ln3"] = table["lp3"]
    with pytest.raises(model.MeasureError):
        model.core_timing(table, 1.8, stop_edge, flip)


def test_clock_rise_of_a_ramp():
    time = [k * 1e-12 for k in range(2000)]
    ramp = [min(1.8, max(0.0, (t - 1.2e-9) * 1.8 / 400e-12)) for t in time]
    table = {"time": time, model.CLOCKS[0]: ramp, model.CLOCKS[1]: [0.0] * 100 + ramp[:-100]}
    assert model.clock_rise(table, 1.8, 1.0e-9) == pytest.approx(240e-12, abs=1e-12)
    with pytest.raises(model.MeasureError):
        model.clock_rise(table, 1.8, 1.5e-9)


def test_latch_bench_reads_the_phases_through_two_samplers():
    deck = phases.latch_deck("", 0.86, 0.14, 1.64, 7.6e9)
    assert deck.count(" ring_core") == 2
    # latch 1 flips in sampler a on phase 1 rising, latch 5 in sampler b on phase 5 rising
    assert "va1 a_phase1 0 pwl(0 0.1400" in deck and "va5 a_phase5 0 pwl(0 1.6400" in deck
    assert "vb5 b_phase5 0 pwl(0 0.1400" in deck and "vb1 b_phase1 0 pwl(0 1.6400" in deck
    assert "{cross_5 + " in deck and "v(b_ln5)" in deck and "v(a_ln1)" in deck
    # the clock comes from a ring-like edge on the sample node, through the core's own chain
    assert "vsample sample 0 pwl(0 0.1400" in deck and "v(xa.clk_a)" in deck


# files

def test_density_file_reads_every_code(tmp_path):
    path = tmp_path / "density.txt"
    path.write_text("".join(f"{code} {code % 7}\n" for code in reversed(range(model.CODES))))
    hits = model.read_density(path)
    assert hits[13] == 6 and len(hits) == model.CODES


@pytest.mark.parametrize("case", ["density_missing_code.txt", "density_twice.txt", "density_garbled.txt"])
def test_bad_density_files_fail(case):
    with pytest.raises(model.MeasureError):
        model.read_density(CASES / case)


def test_missing_files_fail(tmp_path):
    with pytest.raises(OSError):
        model.read_density(tmp_path / "none.txt")
    with pytest.raises(OSError):
        model.read_shots(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(model.MeasureError):
        model.read_codes(tmp_path / "empty.txt")


def test_garbled_shots_and_codes_fail(tmp_path):
    path = tmp_path / "shots.txt"
    path.write_text("1961 1961.2 1961.1\n1961 nan 1961.1\n")
    with pytest.raises(model.MeasureError):
        model.read_shots(path)
    path.write_text("1961 1961.2\n")
    with pytest.raises(model.MeasureError):
        model.read_shots(path)
    path.write_text("100.0 2048\n")
    with pytest.raises(model.MeasureError):
        model.read_codes(path)


def test_parameter_file_needs_every_name(tmp_path):
    values = {name: 1.0 for name in model.PARAMETERS}
    values["seed"] = 7001
    model.write_parameters(tmp_path / "model.params", values)
    lines = (tmp_path / "model.params").read_text().splitlines()
    assert len(lines) == len(model.PARAMETERS) and lines[-1] == "seed = 7001"
    for broken in ({k: v for k, v in values.items() if k != "flip3_ps"},
                   {**values, "stretch_ps": 1.0},
                   {**values, "step_ps": float("nan")}):
        with pytest.raises(model.MeasureError):
            model.write_parameters(tmp_path / "broken.params", broken)


def test_seed_follows_the_sample(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    nominal = model.seed()
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert model.seed() != nominal
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    assert model.seed() != nominal


def test_missing_model_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL", tmp_path / "none.vvp")
    with pytest.raises(model.ngspice.SimulationError):
        model.run_model(tmp_path, "model.params", "density", "density.txt", count=10)


def test_core_deck_saves_what_the_extraction_reads():
    text = model.core_deck("")
    assert "alterparam stop_at = 4.0000e-08" in text
    for node in ("xcore.p7", "xcore.run", "xcore.xring.clk_b", "ln7"):
        assert f"v({node})" in text


# model against the circuit


def test_model_step_from_a_sweep():
    sweep = [(x * 12.5 - 1000.0, max(0, math.floor((x * 12.5 - 1000.0 + 130.0) / 204.5)))
             for x in range(4000)]
    assert agree.model_step(sweep, 100, 200) == pytest.approx(204.5, abs=12.5 / 100)
    with pytest.raises(model.MeasureError):
        agree.model_step(sweep, 100, 5000)
    with pytest.raises(model.MeasureError):
        agree.model_step(sweep, 200, 100)


def test_code_differences_both_ways():
    assert agree.code_differences([2, 282, 108], [2, 281, 110]) == 2
    assert agree.code_differences([2, 281, 110], [2, 282, 108]) == 2
    with pytest.raises(model.MeasureError):
        agree.code_differences([2, 282], [2, 282, 108])


def test_list_codes_follow_the_intervals():
    rows = [(0.0, 2), (57300.0, 281)]
    assert agree.list_codes(rows, [0.0, 57300.0]) == [2, 281]
    with pytest.raises(model.MeasureError):
        agree.list_codes(rows, [0.0, 21700.0])
    with pytest.raises(model.MeasureError):
        agree.list_codes(rows, [0.0])


def test_zero_code_is_the_code_at_the_first_interval_not_below_zero():
    sweep = [(-50.0, 0), (-25.0, 1), (0.0, 2), (25.0, 2), (50.0, 3)]
    assert model.zero_code(sweep) == 2
    assert model.zero_code([(-10.0, 0), (15.0, 3), (40.0, 3)]) == 3


def test_zero_code_needs_an_interval_at_or_above_zero():
    with pytest.raises(model.MeasureError):
        model.zero_code([(-50.0, 0), (-25.0, 1)])


def test_coast_is_the_last_step_less_the_position_at_the_freeze():
    from test_sweep import RELEASE, STEP, ring

    time, phases = ring(10, 5e-9)
    assert model.coast(time, phases, RELEASE, RELEASE + 8.6 * STEP, 5e-9, STEP) == pytest.approx(1.4, abs=0.06)
    assert model.coast(time, phases, RELEASE, RELEASE + 9.7 * STEP, 5e-9, STEP) == pytest.approx(0.3, abs=0.06)
    with pytest.raises(model.MeasureError):
        model.coast(time, phases[:7], RELEASE, RELEASE + 8.6 * STEP, 5e-9, STEP)
