#!/usr/bin/env python3
"""The timed model against the whole circuit: ring step and codes at the same intervals and corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion  # noqa: E402
import model  # noqa: E402
import ngspice  # noqa: E402

# The longest conversion runs first, as in the intervals bench, because the ring runs a little
# faster after each conversion while the bias lines recover.
INTERVALS = [0.0, 57.3e-9, 21.7e-9, 3.1e-9]


def circuit_codes(table, conversions, vdd, aperture):
    """Each conversion's code on the pins and its ring's own steps before the latches decide, and
    the ring step of the longest conversion from its P0 rises."""
    results = [conversion.conversion_result(table, one, vdd, aperture) for one in conversions]
    longest = max(range(len(conversions)), key=lambda index: conversions[index].stop - conversions[index].start)
    step = conversion.ring_step(table, conversions[longest], results[longest][2], vdd)
    return [code for code, _, _, _ in results], [steps for _, steps, _, _ in results], step


def model_step(sweep, first, last):
    """The model's step from its noise-free sweep: the interval between the first intervals that
    reach two codes, over the codes between them."""
    if not 0 < first < last:
        raise model.MeasureError(f"codes {first} and {last} do not span a range")
    reach = {}
    for interval, code in sweep:
        for wanted in (first, last):
            if wanted not in reach and code >= wanted:
                reach[wanted] = interval
    if len(reach) != 2:
        raise model.MeasureError(f"the sweep never reaches code {last}")
    return (reach[last] - reach[first]) / (last - first)


def code_differences(circuit, modelled):
    """Largest |model code - circuit code| over the intervals."""
    if len(circuit) != len(modelled) or not circuit:
        raise model.MeasureError(f"{len(circuit)} circuit codes against {len(modelled)} model codes")
    return max(abs(a - b) for a, b in zip(modelled, circuit))


def list_codes(rows, intervals_ps):
    """The model's codes of a list run, in the order of the intervals asked for."""
    if len(rows) != len(intervals_ps):
        raise model.MeasureError(f"the list run gave {len(rows)} codes for {len(intervals_ps)} intervals")
    for (interval, _), wanted in zip(rows, intervals_ps):
        if abs(interval - wanted) > 0.01:
            raise model.MeasureError(f"the list run answered {interval} ps for {wanted} ps")
    return [code for _, code in rows]


def main():
    folder = ngspice.run_folder("agree")
    header = ngspice.header()
    vdd = ngspice.corner()["vdd"]
    try:
        found = model.block_runs(folder, header, vdd)
        values = model.parameters(found, model.seed())
        model.write_parameters(folder / "model.params", values)

        # the whole circuit at the code the block runs found, so both sides share one trim
        known = {
            "trim_code": found["trim_code"],
            "trim_step_ps": found["trim_step"] * 1e12,
            "step": found["step"],
            "aperture": sum(found["flips"]) / 8,
        }
        conversions = conversion.schedule(INTERVALS)
        _, table = conversion.session("agree_circuit", conversions, vdd, known=known)
        circuit, counted, ring_step = circuit_codes(table, conversions, vdd, known["aperture"])

        intervals_ps = [(one.stop - one.start) * 1e12 for one in conversions]
        (Path(folder) / "intervals.txt").write_text("".join(f"{value:.3f}\n" for value in intervals_ps))
        modelled = list_codes(model.read_codes(model.run_model(folder, "model.params", "list", "list.txt",
                                                               intervals="intervals.txt")), intervals_ps)

        resolution = values["step_ps"] / model.SWEEP_DIVIDER
        sweep = model.read_codes(model.run_model(folder, "model.params", "sweep", "sweep.txt",
                                                 resolution_ps=f"{resolution:.6g}"))
        # the same span as the circuit's ring step: from 20 ns after Start to the longest interval
        longest = max(INTERVALS)
        codes_at = {interval: code for interval, code in zip(INTERVALS, modelled)}
        first = int(codes_at[0.0] + 20e-9 / found["step"])
        step_ps = model_step(sweep, first, codes_at[longest])
        difference_pct = abs(step_ps * 1e-12 - ring_step) / ring_step * 100
        difference_codes = code_differences(circuit, modelled)
    except (ngspice.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"agree: {failure}", file=sys.stderr)
        return 1

    print(f"trim_code = {found['trim_code']}")
    print(f"block_step_ps = {values['step_ps']:.3f}")
    print(f"model_step_ps = {step_ps:.3f}")
    print(f"ring_step_ps = {ring_step * 1e12:.3f}")
    print(f"step_diff_pct = {difference_pct:.3f}")
    for index, (interval, ours, theirs, steps) in enumerate(zip(intervals_ps, modelled, circuit, counted)):
        print(f"interval{index}_ns = {interval * 1e-3:.4f}")
        print(f"circuit_code{index} = {theirs}")
        print(f"circuit_ring_steps{index} = {steps}")
        print(f"model_code{index} = {ours}")
    print(f"code_diff_steps = {difference_codes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
