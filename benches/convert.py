"""One conversion of the whole circuit at typical, after a zero-interval one for the interval reference."""

import os
import sys

import conversion
import ngspice
import readout

INTERVAL = float(os.environ.get("INTERVAL_NS", "37.3")) * 1e-9

# the ring step is taken from whole periods after the release has settled
SETTLE = 20e-9
PERIODS = 3


def main():
    vdd = ngspice.corner()["vdd"]
    conversions = conversion.schedule([0.0, INTERVAL])
    one = conversions[1]
    try:
        values, table = conversion.session("convert", conversions, vdd)
        zero_position, found = conversion.errors(table, conversions, vdd, values)
        result = found[1]
        lag = conversion.freeze_lag(table, one, result["sample"], vdd, values["step"])
        span = result["sample"] - one.start - SETTLE
        step = None
        if span > (PERIODS + 1) * 8 * values["step"]:
            step = conversion.ring_step(table, one, result["sample"], vdd, SETTLE)
        error, ring, interval = conversion.worst(found)
    except (ngspice.SimulationError, readout.MeasureError) as failure:
        print(failure, file=sys.stderr)
        return 1
    print(f"trim_code = {values['trim_code']:g}")
    print(f"trim_step_ps = {values['trim_step_ps']:.2f}")
    if step is None:
        shortest = (SETTLE + (PERIODS + 1) * 8 * values["step"]) * 1e9
        print(f"ring step not measured: the conversion is shorter than the {shortest:.1f} ns that a settled step needs")
    else:
        print(f"ring_step_ps = {step * 1e12:.2f}")
    print(f"zero_position_steps = {zero_position:.3f}")
    print(f"zero_code = {found[0]['code']}")
    print(f"code = {result['code']}")
    print(f"expected_code = {result['expected']}")
    print(f"freeze_lag_steps = {lag:.3f}")
    print(f"code_error_ring_steps = {ring:g}")
    print(f"code_error_interval_steps = {interval:.3f}")
    print(f"code_error_steps = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
