import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402

PERIOD = 1.632e-9
SETTLE = 20e-9


def square_wave(edge_times, stop, points_per_ns=200, high=1.8):
    """A waveform that rises at each given time and falls half a period later, with 20 ps ramps."""
    ramp = 20e-12
    times = [k / (points_per_ns * 1e9) for k in range(int(stop * points_per_ns * 1e9) + 1)]
    values = []
    for t in times:
        level = 0.0
        for edge in edge_times:
            if edge - ramp / 2 <= t < edge + PERIOD / 2:
                level = min(1.0, (t - edge + ramp / 2) / ramp)
                break
        values.append(level * high)
    return times, values


def synthetic_edges(early_error, count=24, first=2e-9):
    """Evenly spaced edges, with the first ones late by early_error, fading by half at each edge."""
    return [first + n * PERIOD + early_error * 0.5 ** n for n in range(count)]


def test_step_from_even_edges():
    edges = synthetic_edges(0.0)
    assert trim.settled_step(edges, SETTLE) == pytest.approx(PERIOD / 8, rel=1e-9)


def test_release_error_known():
    edges = synthetic_edges(40e-12)
    assert trim.release_error(edges, SETTLE) == pytest.approx(40e-12, rel=1e-6)


def test_release_error_sign_does_not_matter():
    late = trim.release_error(synthetic_edges(30e-12), SETTLE)
    early = trim.release_error(synthetic_edges(-30e-12), SETTLE)
    assert late == pytest.approx(early) == pytest.approx(30e-12, rel=1e-6)


def test_release_error_takes_the_worst_edge():
    for first, second in ((10e-12, -25e-12), (-25e-12, 10e-12)):
        edges = synthetic_edges(0.0)
        edges[1] += first
        edges[3] += second
        assert trim.release_error(edges, SETTLE) == pytest.approx(25e-12, rel=1e-6)


def test_edges_from_waveform():
    wanted = synthetic_edges(50e-12, count=20)
    times, values = square_wave(wanted, 34e-9)
    found = trim.rising_edges(times, values, 0.9)
    assert len(found) == len(wanted)
    assert max(abs(a - b) for a, b in zip(found, wanted)) < 1e-12
    assert trim.settled_step(found, SETTLE) == pytest.approx(PERIOD / 8, rel=1e-4)
    assert trim.release_error(found, SETTLE) == pytest.approx(50e-12, abs=1e-12)


def test_falling_edges_are_not_counted():
    times, values = square_wave(synthetic_edges(0.0, count=20), 34e-9)
    inverted = [1.8 - v for v in values]
    edges = trim.rising_edges(times, inverted, 0.9)
    assert edges[0] == pytest.approx(2e-9 + PERIOD / 2, abs=5e-12)


def test_too_few_settled_edges_fails():
    edges = [2e-9 + n * PERIOD for n in range(13)]
    with pytest.raises(trim.MeasureError):
        trim.settled_step(edges, SETTLE)
    with pytest.raises(trim.MeasureError):
        trim.release_error(edges, SETTLE)


def test_no_early_edge_fails():
    edges = [21e-9 + n * PERIOD for n in range(10)]
    with pytest.raises(trim.MeasureError):
        trim.release_error(edges, SETTLE)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave"
    path.write_text("0 0\n1e-12 0.5 7\n")
    with pytest.raises(trim.MeasureError):
        trim.read_wave(path)
    path.write_text("0 0\n1e-12 x\n")
    with pytest.raises(ValueError):
        trim.read_wave(path)
    with pytest.raises(trim.MeasureError):
        trim.rising_edges([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(trim.MeasureError):
        trim.rising_edges([0.0], [0.0], 0.5)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(OSError):
        trim.read_wave(tmp_path / "absent")


def test_search_result_parsed():
    text = "trim_run 15 205.4\ntrim_run 16 202.7\ntrim_found 16 202.7\n"
    assert trim.found(text) == (16, 202.7)


def test_search_without_result_fails():
    with pytest.raises(trim.MeasureError):
        trim.found("trim_run 15 205.4\n")
    with pytest.raises(trim.MeasureError):
        trim.found("trim_found -1 0\n")


def test_search_lines_name_the_phase_node():
    lines = trim.search_control(phase="xcore.xring.p0")
    assert any("v(xcore.xring.p0)" in line for line in lines)
    assert not any("v(p0)" in line for line in lines)
    assert any(line.startswith("let trim_found = ") for line in lines)
    assert math.isclose(trim.TARGET_PS, 204.0)


def test_trim_pins_decode_the_code():
    lines = trim.trim_pins(code=21)
    assert lines[0] == ".param trim_code = 21"
    bits = [line for line in lines if line.startswith(".param trim_bit")]
    assert len(bits) == 5
    code = 21
    for k, line in enumerate(bits):
        expression = line.split("=", 1)[1].strip().strip("{}")
        value = eval(expression.replace("floor", "math.floor"), {"math": math, "trim_code": code})
        assert value == (code >> k) & 1


def test_search_runs_at_the_given_time_step():
    lines = trim.search_control(time_step_ps=20)
    assert any(line.strip() == f"tran 20p {trim.STOP_NS}n" for line in lines)
    assert not any(line.strip().startswith("tran 5p") for line in lines)
    assert any(line.strip() == f"tran {trim.TIME_STEP_PS}p {trim.STOP_NS}n" for line in trim.search_control())


def started_edges(release, delay, count=30):
    """P0 rising edges of a ring released at `release` that starts `delay` late, edge n at 8 n steps."""
    return [release + delay + n * PERIOD for n in range(1, count + 1)]


def test_start_delay_known():
    edges = started_edges(1.6e-9, 480e-12)
    assert trim.start_delay(edges, 1.6e-9, SETTLE) == pytest.approx(480e-12, rel=1e-6)


def test_start_delay_of_a_clean_start_is_zero():
    edges = started_edges(1.6e-9, 0.0)
    assert trim.start_delay(edges, 1.6e-9, SETTLE) == pytest.approx(0.0, abs=1e-15)


def test_start_delay_ignores_slow_early_edges():
    edges = started_edges(1.6e-9, 40e-12)
    edges[0] += 300e-12
    edges[1] += 150e-12
    assert trim.start_delay(edges, 1.6e-9, SETTLE) == pytest.approx(40e-12, rel=1e-6)


def test_start_delay_sign():
    edges = started_edges(1.6e-9, -25e-12)
    assert trim.start_delay(edges, 1.6e-9, SETTLE) == pytest.approx(-25e-12, rel=1e-6)


def test_start_delay_skips_edges_before_release():
    edges = [0.3e-9, *started_edges(1.6e-9, 60e-12)]
    assert trim.start_delay(edges, 1.6e-9, SETTLE) == pytest.approx(60e-12, rel=1e-6)


def test_start_delay_from_waveforms():
    release = 1.55e-9
    wanted = started_edges(release, 120e-12, count=20)
    times, values = square_wave(wanted, 34e-9)
    run = [0.0 if t < release else 1.8 for t in times]
    found = trim.release_time(times, run, 0.9)
    assert found == pytest.approx(release, abs=5e-12)
    edges = trim.rising_edges(times, values, 0.9)
    assert trim.start_delay(edges, found, SETTLE) == pytest.approx(120e-12, abs=5e-12)


def test_missing_run_edge_fails():
    times = [k * 1e-11 for k in range(100)]
    with pytest.raises(trim.MeasureError):
        trim.release_time(times, [0.0] * 100, 0.9)
    with pytest.raises(trim.MeasureError):
        trim.release_time(times, [1.8] * 100, 0.9)
    twice = [1.8 if 20 <= k < 40 or k >= 60 else 0.0 for k in range(100)]
    with pytest.raises(trim.MeasureError):
        trim.release_time(times, twice, 0.9)


def test_start_delay_without_settled_edges_fails():
    edges = started_edges(1.6e-9, 0.0, count=12)
    with pytest.raises(trim.MeasureError):
        trim.start_delay(edges, 1.6e-9, SETTLE)


def test_search_writes_the_run_wave():
    lines = trim.search_control(waves=True, run="run")
    assert any(line.strip() == "wrdata $trim_run v(run)" for line in lines)
    assert not any("trim_run_" in line for line in trim.search_control(waves=True))
    assert "save xcore.p0 xcore.run" in trim.deck("")


def test_deck_runs_the_core_as_it_converts():
    text = trim.deck("")
    assert " tdc_core" in text
    assert "sampler" not in text and "vsample" not in text
    assert "rstop stop_src stop 50" in text


def ringing_line(level, shift, release, period, stop, ripple=1e-3, points_per_ns=400):
    """A line at `level` that moves by `shift` at release and then ripples once per ring period."""
    times = [k / (points_per_ns * 1e9) for k in range(int(stop * points_per_ns * 1e9) + 1)]
    values = []
    for t in times:
        if t < release:
            values.append(level)
        else:
            values.append(level + shift + ripple * math.sin(2 * math.pi * (t - release) / period))
    return times, values


def test_mean_of_a_ramp():
    times = [k * 1e-9 for k in range(11)]
    assert trim.mean_between(times, [t * 1e9 for t in times], 2e-9, 4e-9) == pytest.approx(3.0)
    assert trim.mean_between(times, [t * 1e9 for t in times], 2.5e-9, 3e-9) == pytest.approx(2.75)


def test_mean_outside_the_waveform_fails():
    times = [k * 1e-9 for k in range(11)]
    with pytest.raises(trim.MeasureError):
        trim.mean_between(times, [0.0] * 11, 9e-9, 12e-9)
    with pytest.raises(trim.MeasureError):
        trim.mean_between(times, [0.0] * 11, 4e-9, 3e-9)


def test_release_charge_known():
    release = 2e-9
    edges = [release + 0.3e-9 + n * PERIOD for n in range(6)]
    times, line = ringing_line(0.8, -20e-6, release, PERIOD, 14e-9)
    charge = trim.release_charge(times, line, release, edges, 50e-12)
    assert charge == pytest.approx(1e-15, rel=0.02)


def test_release_charge_sign_and_line():
    release = 2e-9
    edges = [release + 0.3e-9 + n * PERIOD for n in range(6)]
    rising = trim.release_charge(*ringing_line(0.9, 40e-6, release, PERIOD, 14e-9), release, edges, 25e-12)
    falling = trim.release_charge(*ringing_line(0.9, -40e-6, release, PERIOD, 14e-9), release, edges, 25e-12)
    assert rising == pytest.approx(-1e-15, rel=0.02)
    assert falling == pytest.approx(1e-15, rel=0.02)


def test_release_charge_needs_a_period_and_a_capacitance():
    release = 2e-9
    times, line = ringing_line(0.8, -20e-6, release, PERIOD, 14e-9)
    with pytest.raises(trim.MeasureError):
        trim.release_charge(times, line, release, [release + 0.3e-9], 50e-12)
    with pytest.raises(trim.MeasureError):
        trim.release_charge(times, line, release, [release + n * PERIOD for n in range(1, 4)], 0.0)


def test_garbled_lines_fail(tmp_path):
    path = tmp_path / "lines"
    path.write_text("0 0.8 0 0.9\n1e-12 0.8 1e-12\n")
    with pytest.raises(trim.MeasureError):
        trim.read_lines(path)
    path.write_text("0 0.8 0 0.9\n1e-12 0.8 1e-12 0.9\n")
    assert trim.read_lines(path) == ([0.0, 1e-12], [0.8, 0.8], [0.9, 0.9])
    with pytest.raises(OSError):
        trim.read_lines(tmp_path / "absent")


def test_search_writes_the_lines_when_asked():
    lines = trim.search_control(phase="xcore.p0", waves=True, line_nodes=("xcore.vbn", "xcore.vbp"))
    assert any("wrdata $trim_lines v(xcore.vbn) v(xcore.vbp)" in line for line in lines)
    assert not any("trim_lines" in line for line in trim.search_control(phase="xcore.p0", waves=True))


def test_line_deck_sets_the_code_and_both_lines():
    deck = trim.line_deck("* header", 21)
    assert "vtrim0 trim0 0 {vdd*1}" in deck and "vtrim1 trim1 0 {vdd*0}" in deck
    assert "vtrim4 trim4 0 {vdd*1}" in deck
    assert "bias_filter" in deck and "iacn 0 vbn" in deck and "iacp 0 vbp" in deck


# first round after release

STEP = PERIOD / 8


def ring_phases(release, steps, stop, points_per_ns=200, swing=1.8):
    """Eight phases of a ring whose step events (pair k crossing, k = event mod 4) come after the
    given step lengths and then at the settled step, each phase a 40 ps ramp around its event."""
    events = []
    t = release
    for n in range(int((stop - release) / STEP) + 8):
        t += steps[n] if n < len(steps) else STEP
        events.append(t)
    times = [k / (points_per_ns * 1e9) for k in range(int(stop * points_per_ns * 1e9) + 1)]
    ramp = 40e-12
    phases = [[0.0] * len(times) for _ in range(8)]
    for k in range(4):
        own = events[k::4]
        for index, now in enumerate(times):
            flips = sum(1 for e in own if e - ramp / 2 <= now)
            level = float(flips % 2)
            for e in own:
                if e - ramp / 2 <= now < e + ramp / 2:
                    rising = own.index(e) % 2 == 0
                    share = (now - e + ramp / 2) / ramp
                    level = share if rising else 1 - share
            phases[k][index] = level * swing
            phases[k + 4][index] = (1 - level) * swing
    return times, phases, events


def test_step_events_follow_the_pair_crossings():
    times, phases, wanted = ring_phases(1e-9, [], 6e-9)
    found = trim.step_events(times, phases, 1e-9)
    count = len([e for e in wanted if e < 6e-9 - 30e-12])
    assert len(found) == count
    assert max(abs(a - b) for a, b in zip(found, wanted)) < 1e-13


def test_first_round_ratio_of_an_even_ring_is_one():
    times, phases, _ = ring_phases(1e-9, [], 6e-9)
    events = trim.step_events(times, phases, 1e-9)
    assert trim.first_round_ratio(events, STEP) == pytest.approx(1.0, abs=1e-3)


def test_first_round_ratio_finds_the_slow_step():
    slow = [STEP * 1.4, STEP, STEP * 1.2, STEP * 1.1, STEP, STEP, STEP, STEP, STEP * 1.5]
    times, phases, _ = ring_phases(1e-9, slow, 7e-9)
    events = trim.step_events(times, phases, 1e-9)
    # the first step runs from the release and the ninth lies past the first round
    assert trim.first_round_ratio(events, STEP) == pytest.approx(1.2, abs=1e-3)


def test_first_round_needs_eight_events():
    with pytest.raises(trim.MeasureError):
        trim.first_round_ratio([1e-9 + n * STEP for n in range(7)], STEP)
    with pytest.raises(trim.MeasureError):
        trim.first_round_ratio([1e-9 + n * STEP for n in range(8)], 0.0)
    with pytest.raises(trim.MeasureError):
        trim.step_events([0.0, 1e-12], [[0.0, 0.0]] * 7, 0.0)


def test_phase_columns_read_back(tmp_path):
    path = tmp_path / "phases"
    path.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    assert trim.read_columns(path, 2) == ([0.0, 1e-12], [[0.1, 0.3], [0.2, 0.4]])
    with pytest.raises(trim.MeasureError):
        trim.read_columns(path, 3)


def test_search_writes_all_phases_when_asked():
    nodes = [f"xcore.p{k}" for k in range(8)]
    lines = trim.search_control(phase="xcore.p0", waves=True, phase_nodes=nodes)
    assert any(line.strip().startswith("wrdata $trim_phases v(xcore.p0)") and "v(xcore.p7)" in line
               for line in lines)
    assert not any("trim_phases" in line for line in trim.search_control(phase="xcore.p0", waves=True))


def test_starving_copy_matches_the_cell_formulas():
    line = trim.starving_copy("xg", "vbp", 4, 1.5, 1)
    assert line.endswith("ad=1.16 as=1.16 pd=8.58 ps=8.58")
    line = trim.starving_copy("xg", "vbn", 11.2, 1.5, 2)
    assert "nfet_01v8_lvt" in line and "ad=1.624 as=3.248" in line


def behavioural_search(tmp_path, f0, per_code, curve=0.0):
    """The trim search on a behavioural P0 whose frequency is f0 + per_code*code + curve*code^2."""
    deck = "\n".join([
        "* behavioural ring for the trim search",
        ".param trim_code = 16",
        f".param step = {{1/({f0} + {per_code}*trim_code + {curve}*trim_code*trim_code)}}",
        "vdd vdd 0 1.8",
        "bring p0 0 v = 0.9 + 0.9*tanh(30*sin(2*3.14159265358979*time/(8*step)))",
        ".control",
        "set num_threads=1",
        *trim.search_control(phase="p0"),
        ".endc",
        ".end",
    ])
    (tmp_path / "search.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    runs = [int(code) for code in re.findall(r"^trim_run (\d+) ", text, re.M)]
    return trim.found(text), runs


def nearest_bracket_code(f0, per_code, curve=0.0):
    """The code that the search must give: of the two adjacent codes around the target, the one
    whose step lies nearer it."""
    steps = [1e12 / (f0 + per_code * code + curve * code * code) for code in range(trim.CODES)]
    for code in range(trim.CODES - 1):
        if steps[code] >= trim.TARGET_PS > steps[code + 1]:
            lo, hi = code, code + 1
            return lo if abs(steps[lo] - trim.TARGET_PS) <= abs(steps[hi] - trim.TARGET_PS) else hi
    raise AssertionError("the case has no bracket")


@pytest.mark.parametrize("f0, per_code, curve", [
    (4.0e9, 0.05e9, 0.0),       # boundary at 18/19
    (4.60e9, 0.030e9, 0.0),     # near the bottom of the range (tt-like slope)
    (4.55e9, 0.0125e9, 0.0),    # flat, as at ss_cold, boundary in the upper codes
    (3.0e9, 0.13e9, 0.0),       # steep, as at ff_hot
    (4.2e9, 0.01e9, 1.0e6),     # curved frequency
    (4.85e9, 0.005e9, 0.0),     # boundary at the first codes
])
def test_search_finds_the_nearest_code_of_the_bracket(tmp_path, f0, per_code, curve):
    (code, _), runs = behavioural_search(tmp_path, f0, per_code, curve)
    assert code == nearest_bracket_code(f0, per_code, curve)
    assert len(runs) == len(set(runs)), f"a code ran twice: {runs}"
    assert len(runs) <= 6, runs


def test_search_closes_a_linear_frequency_in_four_runs(tmp_path):
    (code, _), runs = behavioural_search(tmp_path, 4.0e9, 0.05e9)
    assert runs[:2] == [15, 23]
    assert len(runs) == 4, runs
