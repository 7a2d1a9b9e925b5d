"""One conversion of the whole circuit at typical."""

import os
import sys

import conversion
import ngspice
import readout

INTERVAL = float(os.environ.get("INTERVAL_NS", "37.3")) * 1e-9


def main():
    vdd = ngspice.corner()["vdd"]
    conversions = conversion.schedule([INTERVAL])
    try:
        values, table = conversion.session("convert", conversions, vdd)
        code, expected, sample, _ = conversion.conversion_result(table, conversions[0], vdd, values["aperture"])
        lag = conversion.freeze_lag(table, conversions[0], sample, vdd, values["step"])
    except (ngspice.SimulationError, readout.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"trim_code = {values['trim_code']:g}")
    print(f"code = {code}")
    print(f"expected_code = {expected}")
    print(f"freeze_lag_steps = {lag:.3f}")
    print(f"code_error_steps = {abs(code - expected)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
