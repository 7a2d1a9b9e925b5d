import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

STEP = 200e-12


def log_grid(low, high, per_decade=10):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]


FREQUENCY = log_grid(0.1, 1e11)


# band integrals

def test_band_power_of_flat_and_one_over_f():
    flat = [3e-22] * len(FREQUENCY)
    assert noise.band_power(FREQUENCY, flat, 1.0, 1.25e6) == pytest.approx(3e-22 * (1.25e6 - 1), rel=1e-9)
    flicker = [2e-18 / f for f in FREQUENCY]
    assert noise.band_power(FREQUENCY, flicker, 1.0, 1.25e6) == pytest.approx(2e-18 * math.log(1.25e6),
                                                                            rel=1e-9)


def test_band_power_of_a_sum_of_laws():
    power = [1e-18 / f + 1e-24 for f in FREQUENCY]
    expected = 1e-18 * math.log(1.25e6) + 1e-24 * (1.25e6 - 1)
    assert noise.band_power(FREQUENCY, power, 1.0, 1.25e6) == pytest.approx(expected, rel=0.01)


def test_windowed_white_is_half_the_width():
    flat = [4e-24] * len(FREQUENCY)
    assert noise.windowed_power(FREQUENCY, flat, STEP) == pytest.approx(4e-24 * STEP / 2, rel=0.01)


def test_spectra_that_must_fail():
    with pytest.raises(noise.MeasureError):
        noise.band_power(FREQUENCY[::-1], [1.0] * len(FREQUENCY), 1.0, 1e6)
    with pytest.raises(noise.MeasureError):
        noise.band_power(FREQUENCY, [1.0] * 10 + [-1.0] + [1.0] * (len(FREQUENCY) - 11), 1.0, 1e6)
    with pytest.raises(noise.MeasureError):
        noise.band_power(FREQUENCY, [float("nan")] * len(FREQUENCY), 1.0, 1e6)
    with pytest.raises(noise.MeasureError):
        noise.band_power(FREQUENCY[20:], [1.0] * (len(FREQUENCY) - 20), 1.0, 1e6)
    with pytest.raises(noise.MeasureError):
        noise.band_power([1.0], [1.0], 1.0, 1e6)


# estimates

def test_stage_jitter_known_answer():
    white, flicker, current, slew = 2e-23, 1e-15, 50e-6, 5e9
    result = noise.stage_jitter(FREQUENCY, [white] * len(FREQUENCY), [flicker / f for f in FREQUENCY],
                                current, STEP, slew)
    edges = 400e-9 / STEP
    edge_white = math.sqrt(white * STEP / 2) / current
    assert result["edge_white"] == pytest.approx(edge_white, rel=0.01)
    assert result["white"] == pytest.approx(edge_white * math.sqrt(edges), rel=0.01)
    per_edge = STEP * math.sqrt(flicker * math.log(1.25e6)) / current
    assert result["flicker"] == pytest.approx(per_edge * edges / 2, rel=0.01)
    assert result["capacitance"] == pytest.approx(current / slew)


def test_stage_jitter_follows_the_current():
    power = [1e-22] * len(FREQUENCY)
    low = noise.stage_jitter(FREQUENCY, power, power, 25e-6, STEP, 5e9)
    high = noise.stage_jitter(FREQUENCY, power, power, 50e-6, STEP, 5e9)
    assert low["white"] == pytest.approx(2 * high["white"], rel=1e-6)
    assert low["flicker"] == pytest.approx(2 * high["flicker"], rel=1e-6)


def test_shared_noise_known_answer():
    current = 60e-6
    white = (40e-6 * current) ** 2 / 1.25e6
    flicker = (30e-6 * current) ** 2 / math.log(1.25e6)
    result = noise.shared_noise(FREQUENCY, [white] * len(FREQUENCY), [flicker / f for f in FREQUENCY],
                                current)
    assert result["white"] == pytest.approx(40e-6, rel=1e-6)
    assert result["flicker"] == pytest.approx(30e-6, rel=1e-6)
    assert result["total"] == pytest.approx(50e-6, rel=1e-6)


def test_estimates_refuse_a_dead_stage():
    power = [1e-22] * len(FREQUENCY)
    with pytest.raises(noise.MeasureError):
        noise.stage_jitter(FREQUENCY, power, power, 0.0, STEP, 5e9)
    with pytest.raises(noise.MeasureError):
        noise.stage_jitter(FREQUENCY, power, power, 50e-6, STEP, -5e9)
    with pytest.raises(noise.MeasureError):
        noise.shared_noise(FREQUENCY, power, power, -1e-6)


# rawfile and generators

def rawfile(vectors, points):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def spectra(points=3):
    frequency = [10.0 ** k for k in range(points)]
    dut_id = [3e-12] * points
    dut_flicker = [4e-12 / math.sqrt(f) for f in frequency]
    dac_id = [1e-12] * points
    resistor = [2e-12] * points
    bench = [0.5e-12] * points
    total = [math.sqrt(a * a + b * b + c * c + d * d + e * e)
             for a, b, c, d, e in zip(dut_id, dut_flicker, dac_id, resistor, bench)]
    return {
        "frequency": frequency,
        "onoise_spectrum": total,
        "onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt": [math.hypot(a, b) for a, b in zip(dut_id, dut_flicker)],
        "onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt.1overf": dut_flicker,
        "onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt.id": dut_id,
        "onoise.m.xdac.xm5.msky130_fd_pr__nfet_01v8_lvt": dac_id,
        "onoise.m.xdac.xm5.msky130_fd_pr__nfet_01v8_lvt.id": dac_id,
        "onoise_r.xbias.xr2.x0.rbody": resistor,
        "onoise_r.xbias.xr2.x0.rbody_thermal": resistor,
        "onoise_rdummy": bench,
        "onoise_rdummy_thermal": bench,
    }


def test_rawfile_splits_into_groups(tmp_path):
    path = tmp_path / "spectra.raw"
    path.write_text(rawfile(spectra(), 3))
    frequency, parts = noise.split_spectra(noise.read_raw(path))
    assert frequency == pytest.approx([1.0, 10.0, 100.0])
    assert parts[("stage", "white")] == pytest.approx([9e-24] * 3)
    assert parts[("stage", "flicker")] == pytest.approx([16e-24, 1.6e-24, 0.16e-24])
    assert parts[("shared", "white")] == pytest.approx([5e-24] * 3)
    assert parts[("shared", "flicker")] == pytest.approx([0.0] * 3)
    assert parts[("bench", "white")] == pytest.approx([0.25e-24] * 3)


def test_generators_skip_device_totals():
    leaves = noise.generators(list(spectra()))
    assert "onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt" not in leaves
    assert "onoise_r.xbias.xr2.x0.rbody" not in leaves
    assert "onoise_rdummy" not in leaves
    assert len(leaves) == 5


def test_rawfile_that_must_fail(tmp_path):
    path = tmp_path / "spectra.raw"
    whole = rawfile(spectra(), 3)
    path.write_text(whole[: len(whole) // 2])
    with pytest.raises(noise.MeasureError):
        noise.read_raw(path)
    missing = spectra()
    del missing["onoise.m.xdac.xm5.msky130_fd_pr__nfet_01v8_lvt.id"]
    del missing["onoise.m.xdac.xm5.msky130_fd_pr__nfet_01v8_lvt"]
    path.write_text(rawfile(missing, 3))
    with pytest.raises(noise.MeasureError):
        noise.split_spectra(noise.read_raw(path))
    path.write_text("Title: not a rawfile\n")
    with pytest.raises(noise.MeasureError):
        noise.read_raw(path)


# ring crossings and the code search

def ring_waves(period=1.6e-9, slope=8e9, stop=30e-9, points=6000):
    """outp - outn as a triangle of the given slope, rising through zero at k * period."""
    swing = slope * period / 4
    times = [k * stop / (points - 1) for k in range(points)]
    outp, outn = [], []
    for t in times:
        into = t % period
        if into < period / 4:
            difference = slope * into
        elif into < 3 * period / 4:
            difference = swing - slope * (into - period / 4)
        else:
            difference = -swing + slope * (into - 3 * period / 4)
        outp.append(0.8 + difference / 2)
        outn.append(0.8 - difference / 2)
    return times, outp, outn, [0.2] * points, [1.5] * points


def test_crossing_state_known_answer():
    times, outp, outn, inp, inn = ring_waves()
    state = noise.crossing_state(times, outp, outn, inp, inn, 5e-9)
    assert state["step"] == pytest.approx(1.6e-9 / 8, rel=1e-3)
    assert state["slew"] == pytest.approx(8e9, rel=1e-3)
    assert state["level"] == pytest.approx(0.8, abs=1e-3)
    assert state["inp"] == pytest.approx(0.2)
    assert state["inn"] == pytest.approx(1.5)


def test_crossing_state_needs_a_running_ring():
    times = [k * 1e-11 for k in range(3000)]
    still = [0.9] * len(times)
    with pytest.raises(noise.MeasureError):
        noise.crossing_state(times, still, still, still, still, 5e-9)
    with pytest.raises(noise.MeasureError):
        noise.crossing_state(times[:-1], still, still, still, still, 5e-9)


def test_nearest_code_both_sides():
    # step = 6000/(20 + code) ps: code 9 gives 206.9 ps and code 10 gives 200.0 ps
    def step(code):
        return 6000 / (20 + code)
    assert noise.nearest_code(step, target=204.0) == (9, pytest.approx(6000 / 29))
    assert noise.nearest_code(step, target=201.0) == (10, pytest.approx(200.0))


def test_nearest_code_out_of_range():
    with pytest.raises(noise.MeasureError):
        noise.nearest_code(lambda code: 150.0 - code, target=204.0)


# follower loop probe of bias_loop.sp

def probe_control():
    text = (ROOT / "benches" / "bias_loop.sp").read_text()
    start = text.index(".control")
    end = text.index("* supply step on the settled bias")
    return text[start:end] + ".endc\n.end\n"


def two_pole_loop(gain, probe=True):
    """A loop with T = gain k/((1 + s/p1)(1 + s/p2)), k = 10/11 from the load at the cut."""
    lines = ["two-pole loop through the bias_loop probe",
             f"e1 x 0 d1f 0 {-gain}",
             "r1 x y 1k",
             f"c1 y 0 {1 / (2 * math.pi * 1e3 * 1e4):.6e}",
             "e2 z 0 y 0 1",
             "r2 z d1 1k",
             f"c2 d1 0 {1 / (2 * math.pi * (1e4 / 11) * 1e7):.6e}",
             "rload d1f 0 10k",
             "vprobe d1f d1 dc 0 ac 1",
             "vsupply m 0 1",
             "rmon m mm 1k",
             "vmonn mm 0 0"]
    if probe:
        lines.append("iprobe 0 d1f dc 0 ac 0")
    return "\n".join(lines) + "\n" + probe_control()


def run_deck(tmp_path, deck):
    (tmp_path / "probe.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True)
    text = result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)\s*$", text, re.M))
    return result.returncode, text, {k: float(v) for k, v in found.items()}


def expected_margin(gain):
    """Phase margin and crossing of gain k/((1 + jf/p1)(1 + jf/p2)), p2 loaded by the cut."""
    k, p1, p2 = 10 / 11, 1e4, 1e7
    low, high = p1, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain * k / math.hypot(1, middle / p1) / math.hypot(1, middle / p2)
        low, high = (middle, high) if size > 1 else (low, middle)
    phase = math.degrees(math.atan(low / p1) + math.atan(low / p2))
    return 180 - phase, low


def test_probe_finds_the_known_margin(tmp_path):
    _, text, found = run_deck(tmp_path, two_pole_loop(1000))
    margin, crossing = expected_margin(1000)
    assert "phase_margin_deg" in found, text[-2000:]
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert found["unity_gain_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    assert found["loop_dc_gain_db"] == pytest.approx(20 * math.log10(1000 * 10 / 11), abs=0.05)


def test_probe_margin_falls_with_gain(tmp_path):
    _, _, low = run_deck(tmp_path, two_pole_loop(300))
    _, _, high = run_deck(tmp_path, two_pole_loop(3000))
    assert low["phase_margin_deg"] > high["phase_margin_deg"] + 5
    assert low["phase_margin_deg"] == pytest.approx(expected_margin(300)[0], abs=0.5)
    assert high["phase_margin_deg"] == pytest.approx(expected_margin(3000)[0], abs=0.5)


def test_probe_gives_no_margin_for_positive_feedback(tmp_path):
    _, text, found = run_deck(tmp_path, two_pole_loop(-1000))
    assert "phase_margin_deg" not in found
    assert "no phase margin" in text


def test_probe_without_current_source_fails(tmp_path):
    code, text, found = run_deck(tmp_path, two_pole_loop(1000, probe=False))
    assert "phase_margin_deg" not in found


def test_line_filter_is_shared():
    assert noise.group("onoise_r.xfilter.xr1.x0.rbody_thermal") == "shared"
    assert noise.group("onoise.m.xfilter.xm3.msky130_fd_pr__nfet_01v8_lvt.1overf") == "shared"
    assert noise.group("onoise.m.xdut.xm10.msky130_fd_pr__nfet_01v8.1overf") == "stage"


# trim codes of bias.sp

def bias_text():
    return (ROOT / "benches" / "bias.sp").read_text()


def test_bias_codes_set_the_trim_bits(tmp_path):
    text = bias_text()
    start = text.index("foreach code")
    end = text.index("* reference: the operating point with enable high")
    loop = text[start:end]
    deck = "\n".join(["trim bits of the bias bench",
                      ".param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 enable_at_op=0",
                      ".param vdd=1.8",
                      "vb0 b0 0 {bit0}", "vb1 b1 0 {bit1}", "vb2 b2 0 {bit2}",
                      "vb3 b3 0 {bit3}", "vb4 b4 0 {bit4}",
                      "rb b0 0 1k",
                      ".control", "set num_threads=1", loop,
                      "  reset", "  op",
                      "  let read = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4)",
                      "  echo \"read_code$code = $&read\"",
                      "end", ".endc", ".end"])
    _, output, found = run_deck(tmp_path, deck)
    for code in (0, 16, 31):
        assert found.get(f"read_code{code}") == pytest.approx(code), output[-2000:]


def test_bias_sets_gear_after_the_last_reset():
    text = bias_text()
    transient = text.index("tran 1n 3000n")
    before = text[:transient]
    assert before.rindex("option method=gear") > before.rindex("reset")
