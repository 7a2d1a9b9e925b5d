"""Power of the whole circuit while it converts: the transistors from the supply, the logic from the flow.

The logic runs in Icarus and draws nothing from the supply here, so its power is
OpenSTA's estimate on the routed netlist with a conversion's activity.
"""

import sys

import conversion
import flow
import ngspice
import readout

INTERVAL = 40e-9


def main():
    vdd = ngspice.corner()["vdd"]
    conversions = conversion.schedule([INTERVAL])
    one = conversions[0]
    try:
        values, table = conversion.session("power", conversions, vdd)
        code, expected, sample, _ = conversion.conversion_result(table, one, vdd, values["aperture"])
        step = conversion.ring_step(table, one, sample, vdd)
        current = -readout.average(table["time"], table["supply"], one.start + 2e-9, one.stop)
        logic = flow.logic_power(ngspice.run_folder("power"))
    except (ngspice.SimulationError, readout.MeasureError, flow.FlowError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"trim_code = {values['trim_code']:g}")
    print(f"ring_step_ps = {step * 1e12:.2f}")
    print(f"code_error_steps = {abs(code - expected)}")
    print(f"supply_ua = {current * 1e6:.3f}")
    print(f"transistor_power_mw = {current * vdd * 1e3:.4f}")
    print(f"logic_power_mw = {logic * 1e3:.4f}")
    print(f"power_mw = {(current * vdd + logic) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
