# Benches

Every bench runs at tt, ss_cold and ff_hot unless its row names fewer corners. The leaf cells come from their xschem netlists, and the levels above them from `spice/`. The logic runs as its synthesised gate netlist in Icarus through d_cosim, with 10 ps bridges.

## Whole-circuit sessions

The command benches `convert`, `intervals`, `zero`, `power` and `standby` share `benches/conversion.py`. Each runs one ngspice session in three parts:

1. The trim search of `benches/trim.py` on the whole analog core (`tdc_core`) exactly as it converts, by `alterparam` on the trim code. The latches are precharged, the inner counter is clocked, the replica stages sit on the bias lines, the pins are driven through 50 ohm, and the logic's outputs `armed` and `ovf` come from standard cells while its inputs carry their estimated loads.
2. A bisection for the latch aperture: one latch on a half of the sampler's clock, its inputs a complementary pair of ring-like edges, gives the instant at which its decision flips, measured from its clock's half-supply crossing (about 67 ps at typical).
3. One transient of the whole circuit, with the found code on the trim pins, and pins driven through 50 ohm with 100 ps edges. Arm is high at the operating point, and every conversion starts with an arm pulse.

The d_cosim instance does not survive a `reset`, so a session never runs the whole circuit twice. A bench with two sessions (`intervals`) runs the trim search and the aperture once, alone, and gives both whole-circuit sessions that trim code.

A conversion's error is taken twice, and the worse figure is the bench's `code_error_steps`:

- Against the ring's own steps. The expected code is the number of ring steps (phase k rising through phase k+4) between the Start edge and the latches' decision, which is the crossing of their clock plus the aperture. This isolates the readout and the decoder.
- Against the interval. The reference is the ring's position at the sample of a zero-interval conversion in the same session, counted on its own crossings to a fraction of a step (the events up to the sample, plus the share of the step in progress), plus the interval over the trimmed step. The error is the code plus one half less that reference, so an exact readout of a ring that runs at the trimmed step reads within half a step whatever the offset's fraction. This error sees a ring that runs at another step than the trim search found.

`convert`, `intervals` and `power` also print `ring_step_ps`, the step of their longest conversion from its P0 rises after the first 20 ns.

| Bench | What it does | Figures |
|---|---|---|
| `convert` | a zero-interval conversion, then one of 37.3 ns at typical | `code_error_steps`, `ring_step_ps`, `freeze_lag_steps` |
| `intervals` | trim search alone; a probe session of the same sequence as the final one, each Stop one ring period after its target at the trimmed step, records the ring's steps after Start and the Stop-to-sample and Stop-to-freeze latencies; the final session places a zero-interval conversion, the five target conversions and two conversions frozen on the first inner wrap, 10 ns apart, longest first | `code_error_steps`, `ring_step_ps`, `wrap_error_steps`, the margin of each sample from the nearest step, the offset of each wrap freeze from its P0 edge, the smallest and largest freeze lag |
| `zero` | Start and Stop together, Stop one step early, Stop four steps late | `offset_steps`, which is the zero-interval code, or the four-step code less four when the zero-interval code is 0 |
| `power` | supply power during a 40 ns conversion, from 2 ns after Start to Stop | `power_mw` |
| `standby` | a finished conversion, then `enable` low while Start and Stop toggle eight times, then 200 ns quiet | `ring_edges` counted from the first toggle, `supply_ua` over the last 100 ns, `counter_reset` |

The five placed conversions sample 10 ps before the end of fine code 1, 10 ps before a phase boundary at inner count 11, 10 ps before the first outer increment, mid-step near 41 ns, and 10 ps after a P0 edge near 57 ns. The two wrap conversions place the fall of `run` 5 ps before and 5 ps after the sixteenth P0 rise after release, which wraps the inner counter, so the last inner stage can stop between levels and the decoder must take the outer parity from `g`. The bench fails when neither wrap freeze lands within 15 ps of its edge.

The ring's position at a given time after Start depends on the conversions before it. In a first version, whose probe Stops came 2 to 3 ns late, the placed samples missed their targets by up to 40 ps, and by up to 110 ps where one long probe stood in for all. The probe therefore repeats the final sequence with each Stop only a little late. With 0.4 ns (two steps) the Stop met the bias lines at another point of their ring-frequency ripple than in the final session, and the latencies moved by up to 25 ps at ff_hot, so the samples and freezes missed by as much. The probe Stops now come one ring period late, at the same point of the ripple. A final session in which a target misses its aim by more than 10 ps, or neither wrap freeze lands within 15 ps of its edge, is placed once more from its own waveforms, whose Stops already sit at their targets, and run again (`placement_sessions` says how many ran).

The logic draws no supply current in d_cosim, so `power` covers the analog core, the counters and the standard cells of the front end only.

## Block benches

| Bench | What it does | Figures |
|---|---|---|
| `trim` | binary search of the trim code for a 204 ps step; time error of the early P0 edges against a line fitted after 20 ns | `step_ps`, `code`, `release_error_ps` |
| `bias` | `enable` through a real driver edge, trim code 16 | `settle_ns` to 95% of the final stage current |
| `bias_loop` | Tian probe at the follower loop's cut (d1/d1f), then a 100 mV supply step on the settled bias | `phase_margin_deg`, `unity_gain_mhz`, overshoot and late ripple of the stage current |
| `bias_noise` | `.noise` of vbn as starving-nfet current, and a resistor's noise against 4kTR | `inoise_ppm`, `rnoise_ratio` |
| `noise` | trim search on the converting core, then `.noise` of one delay cell held at its crossing on the real bias lines | `stage_steps`, `shared_steps` and their parts (estimates from .noise) |
| `logic_smoke` | the logic alone in d_cosim, driven by PWL patterns, with the mixed readings at an inner wrap | `failures` |
| `phases` | the trim search on the converting core, then one run at the found code with a Stop at 25 ns; eight latches beside it, each driven by a complementary pair of ring-like edges and bisected on the pair's crossing time, give eight flip times; 8 fixed-seed mismatch samples at every corner | `fine_dnl_steps`, the eight widths, flip times and slopes, `wrong_decisions` |

## Fine-step widths

The `phases` bench takes the step events of the converting core (phase k rising through phase k+4) between 12 and 25 ns. Boundary k is read by latch k for k below 4, as its difference rises, and by latch k-4 for the others, as that latch's own difference falls. Each latch's flip time against the mean of the eight therefore moves boundary k later by that amount for k below 4, and earlier for k of 4 and above. The widths are the mean distances between consecutive moved boundaries, and `fine_dnl_steps` is the largest width error against the mean width.

The flip times come from ring-like edges (the ring's own swing, crossing level and mean slope), because a static input difference is no test of this latch. At ss and -40 C with 1.62 V it does not regenerate from a 0.7 V common mode within 7 ns, while in the ring its inputs are pulled apart by the edges.

The flip times come from eight latches beside the core in the same run, not from the eight wired to the ring, because those cannot be driven apart from the ring. Their mismatch draws are therefore other samples of the same distribution, and the figure is a statistical stand-in for the wired latches.

The same run checks every wired latch against the sign of its phase pair over the 200 ps after its clock rises. A pair that changes sign in that window is not judged, and the bench fails when fewer than six latches can be judged.

## Outside CI

`make crossings` runs the shortest bench of each block at the crossings of the supply, temperature and passive ranges, through `crossings/crossings.toml`, and `benches/long_wait.py` (bench `long_wait` there) runs the core with 100 us between arm and Start at ff_hot, with a 10 ns print step so that ngspice takes long steps through the wait, and counts the inner counter, `h` and `g` against the P0 and P4 rises. The results are kept in `doc/crossings.md`.
