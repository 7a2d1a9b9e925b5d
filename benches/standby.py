"""Standby: a finished conversion, then enable low while Start and Stop keep toggling."""

import sys

import conversion
import ngspice
import readout

INTERVAL = 6e-9
TOGGLES = 8
TOGGLE_PERIOD = 5e-9
# The line filters hold 100 pF that the bias pulls to the rails after enable falls, and the
# supply current runs down with them for some hundreds of nanoseconds, so leakage is read late.
EARLY = 200e-9
QUIET = 1.5e-6
WINDOW = 100e-9
SETTLE = 5e-9
RESET = "xdut.xcore.xinner.rst"
# The quiet time needs no 10 ps steps, so the transient may take steps of up to 20 ps. Longer
# steps make ngspice step back after the logic has moved on, and the Icarus shim of d_cosim then
# reports a time reversal: 100 ps did at ss_cold and ff_hot in the CI run of 50876bf, and 50 ps at
# all three corners in a trial. With 20 ps, `signoff sim signoff/tailtimer.toml standby` gave no
# such error at tt, ss_cold and ff_hot, 0 ring edges, 0.1131, 0.0430 and 4.444 uA at the end
# (0.1131 uA at tt with 10 ps steps in the CI run of 7c45f2c), and took about 30 minutes a corner
# against about 55 at 10 ps.
MAX_STEP = 20e-12


def main():
    vdd = ngspice.corner()["vdd"]
    conversions = conversion.schedule([INTERVAL])
    one = conversions[0]
    enable_low = one.read + 1e-9
    toggles = [enable_low + SETTLE + TOGGLE_PERIOD * index for index in range(TOGGLES)]
    end = toggles[-1] + QUIET

    enable = conversion.edges([enable_low], vdd, high_first=True)
    try:
        # pins keep toggling with enable low, and the host sends no arm
        values, table = conversion.session("standby", conversions, vdd, end=end, enable=enable, saves=[RESET],
                                           more_starts=toggles, more_stops=[time + 1e-9 for time in toggles],
                                           max_step=MAX_STEP)
        code, expected, _, _ = conversion.conversion_result(table, one, vdd, values["aperture"])
        time = table["time"]
        phases = [table[node] for node in conversion.PHASES]
        edges = readout.ring_events(time, phases, toggles[0], end)
        current = -readout.average(time, table["supply"], end - WINDOW, end)
        early = -readout.average(time, table["supply"], toggles[-1] + EARLY - WINDOW, toggles[-1] + EARLY)
        reset = table[RESET][-1] > 0.9 * vdd
    except (ngspice.SimulationError, readout.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"trim_code = {values['trim_code']:g}")
    print(f"code_error_steps = {abs(code - expected)}")
    print(f"ring_edges = {len(edges)}")
    print(f"supply_early_ua = {early * 1e6:.4f}")
    print(f"supply_ua = {current * 1e6:.4f}")
    print(f"counter_reset = {int(reset)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
