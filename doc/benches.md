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

`make convert` takes any interval from 0 to 420 ns. A conversion shorter than the 20 ns settling plus four periods (about 27 ns) has no settled ring step, and the output says so instead of printing `ring_step_ps`. Past full scale the outer counter's wrap sets the Stop flop, and a code of 2047 counts as right against both references. Run at tt on commit 77c9c42: `INTERVAL_NS=0.05` gave code 2 with the ring's own count 2 and an interval error of 0.39 step, and `INTERVAL_NS=420` gave 2047, with the latch clock 2.6 ns (13 steps) after the overflow, before the Stop itself, in 16 minutes of CPU.

`sweep` runs each conversion as its own short session instead. After the trim search and the aperture, every session starts from the same settled state (arm high at the operating point, one arm pulse, one conversion), so a conversion does not depend on the ones before it. The sessions run side by side on a fixed number of workers, each one ngspice thread in its own run folder: 4, or `BENCH_WORKERS`. The bench runs outside CI (`make fine-sweep`, `extra/fine_sweep.toml`), since its sessions took 50, 52 and 47 CPU minutes at tt, ss_cold and ff_hot in the CI run of 50876bf. Its sessions take steps of up to 20 ps, since the code is judged against the ring's own count in the same session (see the failure note on the CI time). Each session is read 15 ns after the later of Start and Stop with the typical logic image, 12 ns with the fast one and 24 ns with the slow one, since its one code is needed only once `ready` has risen (a late `ready` fails the readout). Its only error is the one against the ring's own steps, because it has no zero-interval conversion.

| Bench | What it does | Figures |
|---|---|---|
| `convert` | a zero-interval conversion, then one of 37.3 ns at typical | `code_error_steps`, `ring_step_ps`, `freeze_lag_steps` |
| `intervals` | trim search alone; a probe session of the same sequence as the final one, each Stop one ring period after its target at the trimmed step, records the ring's steps after Start and the Stop-to-sample and Stop-to-freeze latencies; the final session places a zero-interval conversion, the six target conversions (two of them read 10 ps before the end of fine codes 1 and 5) and two conversions frozen on the first inner wrap, 10 ns apart, longest first | `code_error_steps`, `ring_step_ps`, `wrap_error_steps`, the margin of each sample from the nearest step, the offset of each wrap freeze from its P0 edge, the smallest and largest freeze lag, taken from the instant at which the latches read the ring (their clock plus the aperture measured through the buffers) |
| `sweep` | trim search alone; a probe conversion sampled 16 steps past the last target records the ring's steps after Start and the Stop-to-sample latency; then 32 conversions, each its own session, sampled 0.1 and 0.9 step into every fine code of the first inner period (codes 0 to 7) and of codes 124 to 131 around the first outer increment; a sample more than 0.05 step from its target is placed once more from its own run. Fine codes 0 and 1 of the first period lie below the zero-interval code and need the Stop before the Start | `code_error_steps` against the ring's own count, `advance_steps` and `advance_min_steps` (the ring's travel from the sample to its last step, over the conversions whose Stop follows the Start), the same for the Stop-before-Start ones, each sample's position, code and advance, `cpu_minutes` and `wall_minutes` |
| `zero` | Start and Stop together, Stop one step early, Stop four steps late | `offset_steps`, which is the zero-interval code, or the four-step code less four when the zero-interval code is 0 |
| `power` | one conversion of 200 ns with each block on its own supply, the power from 2 ns after Start to Stop, and the logic's power from the same run (see below) | `power_mw`, the share of each block, `logic_mw` |
| `standby` | a finished conversion, then `enable` low while Start and Stop toggle eight times, then 1.5 us quiet for the line filters to run down (at 200 ns the supply still fell from 31 to 5.8 uA at ff_hot), with time steps of up to 20 ps (longer ones make d_cosim's Icarus shim report a time reversal) | `ring_edges` counted from the first toggle, `supply_ua` over the last 100 ns, `supply_early_ua` over the 100 ns ending 200 ns after the last toggle, `counter_reset` |

The five placed conversions sample 10 ps before the end of fine code 1, 10 ps before a phase boundary at inner count 11, 10 ps before the first outer increment, mid-step near 41 ns, and 10 ps after a P0 edge near 57 ns. The two wrap conversions place the fall of `run` 5 ps before and 5 ps after the sixteenth P0 rise after release, which wraps the inner counter, so the last inner stage can stop between levels and the decoder must take the outer parity from `g`. The bench fails when neither wrap freeze lands within 15 ps of its edge.

The ring's position at a given time after Start depends on the conversions before it. In a first version, whose probe Stops came 2 to 3 ns late, the placed samples missed their targets by up to 40 ps, and by up to 110 ps where one long probe stood in for all. The probe therefore repeats the final sequence with each Stop only a little late. With 0.4 ns (two steps) the Stop met the bias lines at another point of their ring-frequency ripple than in the final session, and the latencies moved by up to 25 ps at ff_hot, so the samples and freezes missed by as much. The probe Stops now come one ring period late, at the same point of the ripple. A final session in which a target misses its aim by more than 10 ps, or neither wrap freeze lands within 15 ps of its edge, is placed once more from its own waveforms, whose Stops already sit at their targets, and run again (`placement_sessions` says how many ran).

## Power by block

The `power` bench gives each block its own supply without touching the netlists that LVS and the other benches use. It reads the subcircuits of the whole-circuit deck and writes copies of `tailtimer`, `tdc_core` and `ring_core` (`tailtimer_split` and so on) into its own deck. In the copies, every instance's supply pins (`vdd` of our cells, `VPWR` and `VPB` of the kit's) go to the net of its block, and each of those nets hangs on the one supply through its own 0 V source, whose current the bench saves. Signal pins tied to `vdd`, such as the inputs of the dummy stages, stay on the one supply.

| Block | Instances |
|---|---|
| `ring` | the `delay_cell` instances of `ring_core`, the two dummy stages included |
| `buffers_latches` | every other instance of `ring_core`: the phase buffers, the latches, the two latch clock drivers and their dummies |
| `inner_counter` | the `inner_counter` instance of `tdc_core` |
| `front_end` | the `front_end` instance: receivers, capture flops, replica stages and the run gate |
| `bias` | every other instance of `tdc_core`: bias core and DAC today, and any new bias-side leaf such as the line filter |

The shares are the mean power of each source from 2 ns after Start to Stop, and their sum must lie within 1% of the one supply over the same span, or the bench fails. An instance that is not moved, for example a device drawn directly in `ring_core` by an extraction, stays on the one supply and breaks that sum. The same check also fails when a block gives power back, which would mean a source the wrong way round.

The logic draws no supply current in d_cosim. Its power comes from the same run: the power bench asks the d_cosim image for a dump (`+vcd` in `sim_args`), and the wrapper then writes every pin of the routed netlist to `logic.vcd` in the run folder. The bench cuts the dump from the arm pulse to the rise of `ready` (about 214 ns at typical), checks that `ready` rises there within 1 ns of the pin in ngspice, and hands it to OpenSTA with `read_vcd` (`benches/logic_power.py`). OpenSTA reads the same plain-named netlist that Icarus ran, with the flow's SPEF renamed to match, at the Liberty corner nearest the process corner (tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95). It defines one virtual clock only, so every pin takes its activity from the dump. The bench fails when more than 2% of the pins get no activity from the dump, on any OpenSTA warning, or when the groups of `report_power` do not add up to its total. The dump is a build product and is not kept.

The bench took 9.1 to 10.7 CPU minutes a corner on a shared machine, about 7 of them in the whole-circuit transient of 230 ns. That is at the plan's limit of 10 CPU minutes a run, and a shorter conversion would be the first thing to give.

## Block benches

| Bench | What it does | Figures |
|---|---|---|
| `trim` | search of the trim code for a 204 ps step (halving until both ends of the bracket have run, then the code at the target's frequency on the line between the ends, three or four runs at tt, ss_cold and ff_hot against five); time error of the early P0 edges against a line fitted after 20 ns; the start of the line through the settled P0 rises against the release; the steps between the first eight phase-pair crossings after release; each line's capacitance from an ac run and its shift over the first round | `step_ps`, `code`, `release_error_ps`, `start_delay_ps`, `first_round_ratio` (longest first-round step over the settled step), `release_charge_fc` |
| `bias` | `enable` through a real driver edge, at trim codes 0, 31 and 16 in turn | `settle_ns` to 95% of the operating-point stage current, `bypass_ns` and `bypass_error_pct`, each the worst of the three codes and also printed for each |
| `bias_loop` | Tian probe at the follower loop's cut (d1/d1f), then a 100 mV supply step on the settled bias | `phase_margin_deg`, `unity_gain_mhz`, overshoot and late ripple of the stage current |
| `bias_noise` | `.noise` of vbn as starving-nfet current, and a resistor's noise against 4kTR | `inoise_ppm`, `rnoise_ratio` |
| `noise` | trim search on the converting core, then `.noise` of one delay cell held at its crossing on the real bias lines | `stage_steps`, `shared_steps` and their parts (estimates from .noise) |
| `logic_smoke` | the logic alone in d_cosim with the image of the corner's SDF (`benches/logic_smoke.py` runs `benches/logic_smoke.sp`), driven by PWL patterns, with the mixed readings at an inner wrap | `failures` |
| `logic` | the logic bench around the timed model on the routed netlist with the slow and fast SDF, no corners (`doc/logic.md`) | `failures`, `conversions`, capture delay and margin |
| `reset` | the routed netlist in Icarus, every input driven, `arm` pulsed, no corners | `unknown_outputs` |
| `flow` | OpenSTA on the routed logic at the slow and fast Liberty corners with a 5% derate, no corners (`doc/flow.md`) | `route_violations`, setup and hold slacks |
| `phases` | the trim search on the converting core, then one run at the found code with a Stop at 25 ns; eight latches beside it, each driven by a complementary pair of ring-like edges and bisected on the pair's crossing time, give eight flip times | `wrong_decisions`, and `fine_dnl_steps` with the eight widths, flip times and slopes (the fine-step row is judged on the `model` bench, which makes the same measurement in its mismatch samples) |
| `latch_sweep` | the converting core as the product runs it (extracted ring core, bias core, trim DAC, line filters, front end, inner counter, the logic's input loads on every latch output); the trim search picks the code, the ring's own period comes from a run without a Stop, and then the Stop is swept over one period from 6 ns after the release in 50 ps steps, each Stop its own transient, with three bisections at every code change; the fine code is decoded from `lp & ~ln` 3 ns after the Stop as the logic's decoder does | `fine_width_error_steps` (row `latch_widths`, ss_cold, two mismatch samples, in `extra/latch_sweep.toml`, run outside CI by `make latch-sweep`), the eight widths in steps of the ring's own period, each boundary's offset from a uniform line, `code_jumps` and `undecided_outputs` (outputs between 30 and 70% of the supply at the read) |

## Fine-step widths

The `phases` bench (and the block runs of `model`, with their own window) takes the step events of the converting core (phase k rising through phase k+4) between 12 and 25 ns. Boundary k is read by latch k for k below 4, as its difference rises, and by latch k-4 for the others, as that latch's own difference falls. Each latch's flip time against the mean of the eight therefore moves boundary k later by that amount for k below 4, and earlier for k of 4 and above. The widths are the mean distances between consecutive moved boundaries, and `fine_dnl_steps` is the largest width error against the mean width.

The flip times come from ring-like edges (the ring's own swing, crossing level and mean slope), because a static input difference is no test of this latch. At ss and -40 C with 1.62 V it does not regenerate from a 0.7 V common mode within 7 ns, while in the ring its inputs are pulled apart by the edges.

The flip times come from eight latches beside the core in the same run, not from the eight wired to the ring, because those cannot be driven apart from the ring. Their mismatch draws are therefore other samples of the same distribution, and the figure is a statistical stand-in for the wired latches. The two samplers each have their own copy of the latch clock chain, while the core drives all eight latches from one copy, so the flips of sampler b (latches 4 to 7) are moved by the skew of its latch clock against sampler a's; with the buffers' 1.68 um first-stage pfet the copy's delay follows its minimum nfet's mismatch, and in tt sample 3 of the CI run of 7c45f2c sampler b's clock rose 71 ps after sampler a's, measured on that sample's latch deck, while `clk_a` and `clk_b` of one copy differed by 1 ps.

The same run checks every wired latch against the sign of its phase pair over the 200 ps after its clock rises. A pair that changes sign in that window is not judged, and the bench fails when fewer than six latches can be judged.

## Model benches

The timed model (`model/tailtimer_model.sv`) runs the converter's own gate netlist around a ring that it does not simulate edge by edge. The ring's position in steps is a closed-form function of the time since release, built from the settled step, the eight fine widths, the start delay, a drift after release and one noise draw a conversion. The latches decide on that position at the sample instant plus their flip times, the inner counter, `h` and `g` are set from the position where the ring comes to rest (the position at the freeze plus the measured coast), and only the last inner stage toggles at its real times, because it clocks the outer counter. The `model` and `agree` benches make their own block runs at their corner and sample through one function in `benches/model.py`, write the parameter file `model.params` in their run folder and run the compiled model (`build/model/model.vvp`, made by `make model`).

### Block runs

Three ngspice runs give every parameter:

1. One session on the analog core in its converting state. It runs the trim search of the `trim` bench with 24 ns runs (P0 rises after 12 ns), and then one run at the found code with Start at 1.5 ns and Stop at 40 ns, which saves the eight phases, `run`, both latch clocks and the sixteen latch outputs.
2. The latch bench of `phases`, with edges shaped from that run. Its clock is a ramp with the 20 to 80% rise of the core's latch clock (232 ps at tt). The bench's own inverter gives 91 ps, and with it the flips came 15 ps earlier.
3. The `.noise` deck of the `noise` bench, at the crossing state of stage 1 from the same run between 12 ns and the Stop. The noise bench's own ring search is not repeated.

Times are taken on the differential crossings that the latches see. Step event m is boundary m mod 8 (phase k rising through phase k+4), numbered so that the first rise of pair 0 after release is event 8.

| Parameter | Measured as |
|---|---|
| `step_ps` | one eighth of the slope of the line fitted to the pair 0 rises after 20 ns |
| `width0_ps` to `width7_ps` | mean time from crossing k to crossing k+1 between 20 ns and the Stop, without latch offsets |
| `flip0_ps` to `flip7_ps` | flip times of the latch bench, from its clock's half-supply point |
| `clock_path_ps` | Stop source at half supply to the mean of `clk_a` and `clk_b` rising through half supply |
| `release_path_ps` | Start source at half supply to `run` rising through half supply |
| `freeze_path_ps` | Stop source at half supply to `run` falling through half supply |
| `coast_steps` | the ring's last step event of the run less its position at that fall of `run`, in steps. The model's counters rest at the position at the freeze plus this. The bench also prints the whole advance from the sample (`block_advance_steps`) |
| `decision_ps` | latch clock to the first of `lp`, `ln` falling through half supply, mean over the latches whose pair does not cross within 100 ps of their flip instant |
| `start_delay_ps` | intercept at n = 0 of the line through pair 0 rise n at event 8n, less the release |
| `release_error_ps`, `release_tau_ns` | exponential fitted to the early events' deviations from the settled line |
| `edge_white_ps` | the delay cell's white jitter of one edge (`stage_edge_white_ps`) |
| `flicker_relative` | the stage's flicker jitter at 400 ns, over 400 ns |
| `shared_relative` | relative current noise of the shared lines from 1 Hz to 1.25 MHz |
| `seed` | 7001 in the nominal run, 7001 plus the sample number in a mismatch sample |

The latch's flip time holds for the upward crossing of its pair. An input offset moves the downward crossing the other way about the mean flip time, so the model judges that one at the mirror time, as the fine-step widths above do. The same run gives `fine_dnl_steps` as the `phases` bench defines it, from the crossings between 20 ns and the Stop.

The trim bench takes the start delay from P0 crossing half the supply, which comes 36 ps earlier at tt (371 against 407 ps). We use the differential crossing so that the start delay and the widths share one time base.

The ring's first switches are slow. At tt the first four events come 300, 576, 888 and 1194 ps after release, and then one every 204.5 ps. A single exponential cannot follow that closely. A free fit gives -633 ps and 0.48 ns, which puts the modelled ring a step ahead at release and then runs it backwards. The fit therefore counts the release itself as position 0 and holds the amplitude at or above -tau. At tt that gives -445 ps and 0.62 ns, and the modelled events stand within 64 ps (0.31 step) of the transistor's, the worst at the second event (`drift_residual_ps`).

### Model runs

| Run | Conversions | Figures |
|---|---|---|
| sweep | -1 ns to past overflow in steps of one eighth of `step_ps`, no noise | `code_reversals`, `zero_code` |
| density | 131,072 (64 per code), one interval at a random place in each of 131,072 equal slices from -1 ns to past overflow, no noise | `dnl_steps`, `inl_steps`, `hits_per_code` |
| shots | 2000 at 400 ns, with noise | `sigma_steps` |

The density run has no noise and no plain random draws, because either would put a counting error on each code that is as large as the DNL we look for. At 64 independent hits a code that error is 1/8 of a step, and at 400 ns the noise moves a sample by 0.6 step. The noise is judged by `sigma_steps` on its own.

The DNL of a code is its hits over the mean hits of the judged codes, less one. The INL is taken at each transition from the lower edge of the first judged code to the upper edge of code 2046, as the cumulative hits against the straight line through those two transitions, in steps. The judged codes run from one above the zero-interval code (`zero_code`, from the sweep) to 2046. Code 0 collects a Stop before the Start, code 2047 the overflow, and the codes from 1 to the zero-interval code are reached only by a Stop that comes before the Start or with it, while the ring has just been released. They lie outside the range of intervals that the converter measures, and the bench prints their figures as well (`dnl_every_code_steps`, `inl_every_code_steps`). These are the codes where the slow first switches of the ring show most.

`code_reversals` counts the sweep steps in which the code falls, and the sweep must run from code 0 to 2047. `sigma_steps` is the standard deviation of the ring's position at the sample less its noise-free position, so quantization is left out. It is an estimate from `.noise`: the white noise of one edge accumulates as the square root of the edge count, and the stage's flicker and the shared lines' noise are integrated from their spectra down to 1 Hz and drawn once per conversion. Sample runs print it too, but the sigma rows are judged on the nominal runs only.

### Model against the whole circuit

The `agree` bench makes the same block runs and then runs the whole circuit, in the session of the whole-circuit benches, at the trim code that the block runs found. The conversions are a zero interval, 57.3, 21.7 and 3.1 ns, longest first. The model converts the same intervals in its list mode. Its step comes from its noise-free sweep, between the code 20 ns after the zero-interval code and the code at 57.3 ns.

| Figure | Meaning |
|---|---|
| `step_diff_pct` | model step against the ring step of the circuit's 57.3 ns conversion, from its P0 rises after 20 ns, in percent |
| `code_diff_steps` | largest difference between the model and the circuit code over the four intervals |

The model does not carry the conversions before it (the `conversion_history` item of `signoff/pending`): at tt the circuit's ring ran 0.6% faster after the 57.3 ns conversion, so at 21.7 ns the model read one code below the circuit.

## Outside CI

`make crossings` runs the shortest bench of each block at the crossings of the supply, temperature and passive ranges, through `crossings/crossings.toml`, and `benches/long_wait.py` (bench `long_wait` there) runs the core with 100 us between arm and Start at ff_hot, with a 10 ns print step so that ngspice takes long steps through the wait, and counts the inner counter, `h` and `g` against the P0 and P4 rises. The results are kept in `doc/crossings.md`.
