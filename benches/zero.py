"""Zero interval, Stop one step before Start, and Stop four steps after Start."""

import sys

import conversion
import ngspice
import readout

STEP = 204e-12


def offset(zero_code, four_code):
    """Offset in steps. A zero-interval code of 0 can hide a negative offset, so then the
    four-step conversion gives it, as its code less four."""
    return zero_code if zero_code > 0 else four_code - 4


def main():
    vdd = ngspice.corner()["vdd"]
    conversions = conversion.schedule([0.0, -STEP, 4 * STEP])
    try:
        values, table = conversion.session("zero", conversions, vdd)
        results = [conversion.conversion_result(table, one, vdd, values["aperture"]) for one in conversions]
        codes = [result[0] for result in results]
        lag = conversion.freeze_lag(table, conversions[2], results[2][2], vdd, values["step"])
    except (ngspice.SimulationError, readout.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    zero_code, early_code, four_code = codes
    print(f"trim_code = {values['trim_code']:g}")
    print(f"zero_code = {zero_code}")
    print(f"early_code = {early_code}")
    print(f"four_step_code = {four_code}")
    print(f"four_step_expected = {results[2][1]}")
    print(f"freeze_lag_steps = {lag:.3f}")
    print(f"offset_steps = {offset(zero_code, four_code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
