# Benches

Every bench runs at tt, ss_cold and ff_hot unless its row names fewer corners. The leaf cells come from their xschem netlists, and the levels above them from `spice/`. The logic runs as its synthesised gate netlist in Icarus through d_cosim, with 10 ps bridges.

## Whole-circuit sessions

The command benches `convert`, `intervals`, `zero`, `power` and `standby` share `benches/conversion.py`. Each runs one ngspice session in three parts:

1. The trim search of `benches/trim.py` on the ring with its real loads, bias and DAC, by `alterparam` on the trim code.
2. A bisection for the latch aperture: one latch on a half of the sampler's clock, its inputs a complementary pair of ring-like edges, gives the instant at which its decision flips, measured from its clock's half-supply crossing (about 67 ps at typical).
3. One transient of the whole circuit, with the found code on the trim pins, and pins driven through 50 ohm with 100 ps edges. Arm is high at the operating point, and every conversion starts with an arm pulse.

The d_cosim instance does not survive a `reset`, so a session never runs the whole circuit twice. The expected code of a conversion is the number of ring steps (phase k rising through phase k+4) between the Start edge and the latches' decision, which is the crossing of their clock plus the aperture. The code error therefore isolates the readout and the decoder.

| Bench | What it does | Figures |
|---|---|---|
| `convert` | one conversion of 37.3 ns at typical | `code_error_steps`, `freeze_lag_steps` |
| `intervals` | a probe conversion records the ring's steps after Start and the Stop-to-sample latency; a second session places five conversions on those steps, 30 ns apart | `code_error_steps`, the margin of each sample from the nearest step, the smallest and largest freeze lag |
| `zero` | Start and Stop together, Stop one step early, Stop four steps late | `offset_steps`, which is the zero-interval code, or the four-step code less four when the zero-interval code is 0 |
| `power` | supply power during a 40 ns conversion, from 2 ns after Start to Stop | `power_mw` |
| `standby` | a finished conversion, then `enable` low while Start and Stop toggle eight times, then 200 ns quiet | `ring_edges` counted from the first toggle, `supply_ua` over the last 100 ns, `counter_reset` |

The five placed conversions sample 10 ps before the end of fine code 1, 10 ps before a phase boundary at inner count 11, 10 ps before the first outer increment, mid-step near 41 ns, and 10 ps after a P0 edge near 57 ns.

The logic draws no supply current in d_cosim, so `power` covers the analog core, the counters and the standard cells of the front end only.

## Block benches

| Bench | What it does | Figures |
|---|---|---|
| `trim` | binary search of the trim code for a 204 ps step; time error of the early P0 edges against a line fitted after 20 ns | `step_ps`, `code`, `release_error_ps` |
| `bias` | `enable` through a real driver edge, trim code 16 | `settle_ns` to 95% of the final stage current |
| `bias_loop` | a 100 mV supply step on the settled bias | overshoot and late ripple of the stage current |
| `bias_noise` | `.noise` of the stage current, and a resistor's noise against 4kTR | `inoise_ppm`, `rnoise_ratio` |
| `logic_smoke` | the logic alone in d_cosim, driven by PWL patterns | `failures` |
