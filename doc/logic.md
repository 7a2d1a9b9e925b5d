# Logic

The logic turns the frozen state of the ring, the latches and the inner counter into the 11-bit code. It holds the outer Johnson counter, the decoder and the conversion control, all in SystemVerilog under `rtl/`, synthesised to sky130_fd_sc_hd by `make rtl`. The top module is `tailtimer_logic`. In the whole circuit its gate netlist runs in Icarus inside ngspice through d_cosim, and `spice/logic.spice` holds the bridges and the d_cosim instance as the subcircuit `logic`.

## Ports

| Port | Dir | Function |
|---|---|---|
| `arm` | in | high clears every flop and the capture chain |
| `enable` | in | gates `armed` |
| `stop_q` | in | Stop capture flop, which also clocks the latches |
| `lp[7:0]`, `ln[7:0]` | in | latch outputs, both high while precharged |
| `q[7:0]` | in | inner Johnson counter |
| `h` | in | half-period bit, toggled by P4 |
| `g` | in | wrap parity bit, toggled by the rising `q[7]` |
| `armed` | out | `enable & ~arm`, the D input of the Start and Stop capture flops |
| `ovf` | out | outer counter wrapped, held until the next arm. It sets the Stop flop |
| `ready` | out | `code` is valid |
| `code[10:0]` | out | result, 0 while `arm` is high |

## Outer counter

The outer counter is an 8-stage Johnson counter clocked by the falling edge of `q[7]`. That edge comes only with the inner wrap from 15 to 0, so the outer count moves once per 16 inner counts. Its own wrap from 15 to 0 sets `ovf`. A toggle flop on the same edge holds the parity of the count (`odd`) for the decoder's wrap correction, because forming it from the eight state bits in the decoder made the longest path into the code register too long (see the design failure note "Wrap parity on the settling path").

## Decoder

Latch k decided 1 (Lk) when its `ln` fell, which means phase k was above phase k+4 at the sample. The fine code comes from L0 to L3 as a 4-bit Johnson code: with L0 = 1 it is the number of ones less 1 (1100 gives 1), and with L0 = 0 it is 7 less the number of ones (0011 gives 5). Normally L(k+4) is the complement of Lk. When a pair decided alike, the pair sat on its crossing, and we read the earlier of the two neighbouring codes. For pairs 1 to 3 that means the bit takes the complement of L0, and for pair 0 it takes L2, whose own crossings are two steps away from both crossings of pair 0. For example 1100 0001 (L0 to L7) has pair 2 alike and reads as fine 1, not 2.

The inner and outer states decode as the number of ones when the last stage is 0, and as 16 less the number of ones when it is 1. The ring does not stop at the sample. `run` falls 0.5 to 1.5 steps later, and the transition in flight when it falls still finishes, so the ring comes to rest some steps past the position that the latches read. We call that travel the advance (lag plus coast). Every counter edge that the ring crosses in it is counted, but the latches say nothing about it. `h` toggles on every P4 rise from 0, so it equals the parity of the true count N for fine codes 0 to 3 and its complement for 4 to 7.

For a sample in fine code f, the ring comes to rest between f + A_min and f + 1 + A_max steps into the period, where A_min and A_max are the least and the worst advance. A counter edge inside that span may or may not have been counted, so each fine code must take its count from a counter with no edge there, with half a step of margin at each end. The inner count changes at P0 (step 8 of the period, fine 7 to 0) and `h` at P4 (steps 4 and 12). With half-step margins the span is [f + A_min - 0.5, f + A_max + 1.5], which gives the windows below for any advance between 0.5 and 3.5 steps.

| Fine code | Count taken from | Correction of `16*outer + inner` | Edges the span must miss |
|---|---|---|---|
| 0 to 3 | the inner count | none | P0 at 0 and 8: f + A_min - 0.5 > 0 for f = 0 and f + A_max + 1.5 < 8 for f = 3 |
| 4 to 7 | `h` gives the parity | subtract 1 if the inner parity equals `h` | P4 at 4 and 12: f + A_min - 0.5 > 4 for f = 4 and f + A_max + 1.5 < 12 for f = 7 |

The previous windows trusted the inner count at fine 2 to 5 and added one at fine 0 and 1 when the parity disagreed. They held only for an advance below 1.5 steps, and at ff_hot the advance is about 2 steps and reached 2.6 steps in a conversion outside the benches (see the section on the measured advance below). A sample late in fine 5 then saw the ring run on through P0, and a sample late in fine 1 saw `h` toggle at P4, and both read 8 steps high (see the design failure note "Advance after the sample").

The correction borrows through the outer count, so inner 0 with outer 3 at fine 6, `h` low and `g` agreeing becomes a coarse count of 47. It never borrows below 0, because a negative count can only mean that `h` is wrong. The inner count can no longer be one behind, because the ring always runs on at least half a step past the last P0 edge that the latches saw. A Stop before Start reads the preset state (fine 0, both counts 0, `h` and `g` low) and gives 0.

### Measured advance

`benches/sweep.py` measures the advance on the ring phases that the latches read, from the sample instant (the latch clock `clk_a` at half supply plus the latch aperture) to the ring's last step event, in steps of the trimmed ring. It prints the worst and the least over its conversions whose Stop follows the Start (`advance_steps`, `advance_min_steps`). A Stop before the Start cuts the `run` pulse short, and the ring may even fall back to its preset state, so those conversions are printed apart. They lie below the zero-interval code, where no counter edge comes before the sample. The budget is a lag of 0.5 to 1.5 steps and an advance strictly between 0.5 and 3.5 steps at every corner and crossing.

| Corner | Trim code | Lag | Advance, Stop after Start | Advance, Stop before Start | Code error | Run |
|---|---|---|---|---|---|---|
| ss_cold | 19 | 0.42 to 0.79 step | 0.90 to 1.09 step | -0.13 to 1.12 step | 1 step | complete, 32 conversions |
| ff_hot | 17 | 1.30 to 1.42 steps in the conversions below | 1.89 and 2.16 step in the two conversions read from their waveforms (targets 4.1 and 126.9) | 0.90 to 1.14 step in the four that the first run's summary kept | 1 step in the first run | incomplete (see below) |
| tt | not measured | | | | | incomplete (see below) |

At ss_cold every conversion sampled 0.9 step into a code read the next code, so the latches there decide about 0.1 step later than the sample instant that the aperture bench gives (154 ps after the clock). That is within the one step of the row, and it is the latch window, not the counters. The ring at ss_cold stops about one step after the sample, well inside the windows. At ff_hot the transition in flight finishes 320 to 360 ps after `run` falls, so the advance there is about 2 steps, which the previous windows could not hold.

The first ff_hot run (trim code 17, 205.57 ps) met the row with a code error of 1, but its figures were lost with its run folder. The second one failed on its first target, whose Stop came so far before the Start that the latches sampled the ring before its release. The first tt run placed all 32 conversions and then failed on a conversion whose ring was frozen before its first step finished. Both cases are handled in the bench now, and neither corner was run again. Until they are, the worst advance at ff_hot is known only from the samples above, and tt has no figure.

The ring stage is redesigned later, and the advance is then measured again.

### Wrap correction

A freeze that lands on the P0 edge of the inner wrap (15 to 0) can leave `q[7]` between levels. The outer counter and the decoder may then take it on different sides of the wrap, and the outer count is one off from the inner count as read. `g` is a TSPC toggle flop on the rising `q[7]` (inner 7 to 8), 64 steps away from the wrap, so it is settled whenever the wrap is in doubt. It is reset with the inner counter while waiting for Start, which makes it 0 at release, and it toggles at coarse counts 8, 24, 40 and so on. At an inner reading of 0 it therefore equals the parity of the outer count, and at a reading of 15 its complement.

The decoder compares `g` with the inner count as read, before the `h` correction. At a reading of 15 the outer count can only be one high (the outer counter counted the wrap that the inner reading did not), so one is subtracted from the outer count when the parity disagrees. At a reading of 0 it can only be one low, so one is added. The `h` correction then follows on the 8-bit coarse count `16*outer + inner`, with carry and borrow. At other readings `g` is ignored.

The table works the four readings through at the wrap from outer k-1 to k. A mixed reading needs the wrap edge inside the span of the advance, which happens only for samples in fine 4 to 7 before the wrap, where the true count is 16k-1 and the inner count may be one ahead. `h` is 0 there and `g` is the parity of k. A sample in fine 0 to 3 after the wrap reads it clean.

| Reading | Inner | Outer | After `g` | After `h`, fine 4 to 7 |
|---|---|---|---|---|
| clean before the wrap | 15 | k-1 | 16k-1 | 16k-1 |
| clean after the wrap | 0 | k | 16k | 16k-1 |
| inner 15, outer counted | 15 | k | 16k-1 | 16k-1 |
| inner 0, outer not counted | 0 | k-1 | 16k | 16k-1 |

For example, a sample at outer 1, inner 15, fine 7 has the true code 255, and every reading gives 255. The order of the two corrections matters. With `h` first, the last reading (outer 1, inner 0) would borrow to outer 0, inner 15 and end at 127.

Neither correction takes the count below 0. At outer 0 without `ovf` a reading of 15 is left alone whatever `g` says, because the outer count cannot be one high there.

### Top of the range

The decoder counts `ovf` as an outer count of 16, whose parity is even, so the wrap rule holds unchanged at the outer counter's own wrap. The code is 2047 exactly when the corrected count passes 255. A conversion with a true count of 255 whose ring runs on through the 16th inner wrap therefore reads its true code (2044 to 2047 at fine 4 to 7) in all four readings, although two of them have `ovf` set. A sample after that wrap, and every conversion that the overflow itself stopped, has a true count of at least 256 and reads 2047.

### Gates

The gates take a shorter route to the same result. The `h` correction only subtracts, so the two corrections together move the outer count by one at most. The counts one up and one down are formed as Johnson states (a shift), and all three inner and all three outer counts are decoded in parallel with the fine code and the parity tests, which then select one of each. Johnson states are decoded as thermometer codes, which equals the count of ones for every legal state. The inner parity is taken from the step between ones and zeros, which lies inside one of the pairs (q0, q1) to (q6, q7) exactly when the count is odd.

### Held inputs

While the ring runs, the inner counter, `h` and the outer counter move at ring speed, and a decoder wired straight to them would switch with every count although only its last value is captured. The decoder's count inputs (`q`, `h`, `g`, the outer state, its parity and `ovf`) therefore pass twenty kit cells `sky130_fd_sc_hd__and2_4` (`hold[k].gate`) whose other input is `done`. Until every latch has decided they hold the decoder at the reading of count 0, and once `done` rises the frozen counts pass. The latch decisions need no gate, because both outputs of a latch stay high until it decides, so `lp & ~ln` is 0 while the ring runs. The cells are instantiated by name and kept, so synthesis cannot merge them into the decoder's first gates. Only their input pins and the port buffers before them now follow the counts.

The price is time. The decoder now starts to settle when `done` rises, not when the last count arrives, and `capture` still comes a fixed chain after `done` (see Conversion control). The gates are size 4 because they drive the decoder's wide fanout, and `done` itself comes from a kept `and2_4` (`conversion_control.done_gate`), because the flow cannot buffer a net that reaches the kept first chain stage. With gates of size 1, `capture` came 1.90 times the settling after `done` at ss, and with gates of size 4 on the `nor4_1` that synthesis left for `done`, 1.76 times.

## Conversion control

`done` is `stop_q` and, for every latch, exactly one of `lp` and `ln` low, formed by the kept gate `done_gate`. It opens the decoder's input gates and passes a chain of ten stages, each a `sky130_fd_sc_hd__and2b_1` with `arm` on its inverted input followed by a `sky130_fd_sc_hd__dlygate4sd3_1`. The cells are instantiated by name and kept. Because every stage is gated, an arm pulse of at least one stage delay empties the whole chain, and a `done` edge left over from the last conversion cannot raise a false `ready`. The output of stage 8 is `capture`, which registers the decoded code. The output of stage 10 clocks the `ready` flop, whose D is a valid bit set on `capture`, so the flow can time `code` against `ready`.

`capture` must come at least twice the settling time after `done`. The settling is the longest path from `done` into the code register, through the decoder's input gates and the decoder. Before the inputs were held, the decoder settled from the last latch, the last inner edge or the outer counter, in parallel with `done`. OpenSTA on the routed netlist with its SPEF (100 ps input slew, 5 fF output load, no derate) gives the figures below, all from the rise of `done`.

| Liberty corner | ss, 1.60 V, -40 C | tt, 1.80 V, 25 C | ff, 1.95 V, 100 C |
|---|---|---|---|
| settling into the code register | 4.82 ns | 2.20 ns | 1.36 ns |
| `done` to `capture`, shortest | 10.35 ns | 5.41 ns | 3.81 ns |
| `done` to the `ready` clock, longest | 13.03 ns | 6.75 ns | 4.73 ns |
| `capture` over settling | 2.15 | 2.46 | 2.80 |

At the slow corner `capture` leaves 2.15 times the settling, which is little spare for the decoder. The flow's timing with its own corners and the 5 % derate checks the same paths.

## d_cosim

In the whole circuit the logic runs as the routed netlist of `make flow` (`build/flow/tailtimer_logic.v`, port buffers included) on the kit's timed cell models. It is annotated with the SDF that the flow writes for one Liberty corner. `make rtl` needs the outputs of `make flow` and builds them first. It writes one Icarus image per SDF, each around the one-vector wrapper `tailtimer_cosim` in `rtl/cosim_wrapper.sv`.

| Corner | SDF | Liberty corner of the SDF | Delay taken | Image |
|---|---|---|---|---|
| tt (and sf, fs) | `build/flow/tailtimer_logic_typical.sdf` | tt, 1.80 V, 25 C | late | `build/rtl/tailtimer_logic_typical.vvp` |
| ss_cold | `build/flow/tailtimer_logic_slow.sdf` | ss, 1.60 V, -40 C | late | `build/rtl/tailtimer_logic_slow.vvp` |
| ff_hot | `build/flow/tailtimer_logic_fast.sdf` | ff, 1.95 V, -40 C | early | `build/rtl/tailtimer_logic_fast.vvp` |

Note that the flow's fast Liberty corner is at -40 C while ff_hot is at 85 C. At ff_hot the gates therefore run faster than a hot fast die would, which is the side that shortens every wait in the chain.

OpenSTA writes each delay as a (min::max) pair and never a typical value, so Icarus takes the late or early value when it compiles, and the choice is fixed in the image. The typical SDF holds its one corner in both fields.

Before compiling, the netlist and the SDF are copied into `build/rtl` with the logic bench's own functions. Escaped instance names become plain identifiers, because Icarus's SDF reader splits them at their dots. Wire delays are added to the delays of the cell that they drive, because Icarus does not apply INTERCONNECT entries. Timing checks are dropped. The timed models compile with `-gspecify`, without `FUNCTIONAL` and with the bleeder cell's include guard defined, because that cell does not compile in Icarus.

The image annotates its SDF when it starts, from the absolute path in `build/rtl`, because signoff runs a copy of the image in the run folder. When the SDF cannot be opened, the image stops with a fatal error. Icarus on its own would only warn and run with zero delays.

The wrapper passes the outputs to d_cosim on a 20 ps grid. d_cosim drops an output change that comes within its own output delay of the next one. With real cell delays the code bits do that when `arm` clears them: before the grid, the smoke bench at ff_hot kept `code[1]` high. The grid adds 0 to 20 ps to every output.

When `+vcd` is among the image's `sim_args`, the wrapper dumps every net and cell pin of the netlist to `logic.vcd` in the folder where ngspice runs. Only the `power` bench asks for it, and OpenSTA takes the logic's switching from that dump (see Benches, Power by block).

| `digital_in` bits | Signal | `digital_out` bits | Signal |
|---|---|---|---|
| 0 | `arm` | 0 | `armed` |
| 1 | `enable` | 1 | `ovf` |
| 2 | `stop_q` | 2 | `ready` |
| 10:3 | `lp[7:0]` | 13:3 | `code[10:0]` |
| 18:11 | `ln[7:0]` | | |
| 26:19 | `q[7:0]` | | |
| 27 | `h` | | |
| 28 | `g` | | |

The ngspice shim gives the first node of a d_cosim vector the top bit, so the instance in `spice/logic.spice` lists both vectors from the top bit down. Every bridge and the d_cosim output have 10 ps delays. The input bridges switch at one threshold, half the supply (`{0.5*vdd}`), because an adc_bridge reads anything between its two thresholds as unknown, and Verilog takes a change to or from unknown as an edge on a clock. The output bridges swing from 0 to `{vdd}`. Each input carries 4 fF for its port buffer and wire.

`spice/logic.spice` does not define the d_cosim model `logic_gates`. The deck that includes it defines it with the image of its corner. The conversion benches and `benches/logic_smoke.py` write that line from the process of their corner, with `$ROOT` replaced by a path relative to the run folder, because ngspice lowercases the path before Icarus opens it. They check for the image themselves, because with the image missing ngspice either hangs or finishes with the logic outputs stuck at 0. A plain deck cannot pick the image by its corner (ngspice cannot choose a string by an expression, and `.if` stops ngspice under the kit's model files), so the smoke deck is run by that script.

With real delays, `ready` comes about 9 ns after Stop at tt and about 18 ns at ss_cold, so the whole-circuit benches read the code 24 ns after Stop. In a whole-circuit session at tt (the convert schedule at trim code 9, 37.3 ns, a private script around `conversion.session`), `done` to `ready` took 7.317 and 7.320 ns in the two conversions, against 7.274 ns summed from the typical SDF. The difference is the two bridges, the d_cosim delay and the grid.

## Tests

`/usr/bin/python3 -m pytest -q tests/test_logic.py` runs the testbenches below on the RTL in Icarus and fails on any mismatch, on an unknown output and on a testbench that reports fewer checks than it should. It also checks in the gate netlist that the chain has its ten gated stages, that every code bit is registered on `capture` and that `ready` comes from a flop on the last stage, and that both bridge vectors of `spice/logic.spice` list the wrapper's bits from the top down.

| Testbench | What it holds the logic to |
|---|---|
| `tests/logic/decoder_tb.sv` | known answers: plain codes, `h` ignored at fine 0 to 3 and past its edge, the `h` correction at fine 4 to 7, borrow, the four readings at the wrap from outer 1 to 2 (fine 7, code 255) and at the 16th wrap (fine 6, code 2046, with `ovf` in two of them), overflow and Stop before Start |
| `tests/logic/decoder_interval_tb.sv` | the true code of the interval. For every wrap from outer 0 to 1 up to the 16th, at fine 4 to 7, the four readings of the table above (256 checks). Then every true count from 0 to 271 at every fine code, with the inner reading, the outer counter and `g` each at the true count or, at fine 4 to 7, one above it, and with `h` past its P4 edge at fine 0 to 3 |
| `tests/logic/decoder_sweep_tb.sv` | the arithmetic definition of the decoder over every counter state, `h`, `g` and `ovf`, every fine code and every single latch error at the crossings next to it |
| `tests/logic/outer_counter_tb.sv` | state, parity and `ovf` after 0 to 19 wraps, and no count while `arm` is high |

The interval testbench fails on the decoder with the previous windows (2,624 failures, and 7 in the known answers), on the decoder before `g` (378 failures), on a `g` rule of the wrong sign, on the `h` correction applied before the `g` correction, and on a rule that gives 2047 whenever `ovf` is set (6 failures, all at true count 255 and fine 6). Those variants were run by hand and are not part of the tests.

`benches/logic_smoke.sp`, run by `benches/logic_smoke.py` with the image of the corner, drives the `logic` subcircuit from PWL sources through twelve conversions and prints `failures` (row `logic_cosim`). Its edges are four times longer than before the routed netlist, because the routed cells swallowed 0.5 ns pulses on `q[7]`. The first four give 299, 167 with a boundary on pair 0 and the inner count one ahead, 2047 on overflow, and 0 for a Stop before Start. The other eight freeze on a wrap. The outer counter counts the falls of `q[7]` while the decoder reads its last level, so the bench gets the mixed readings from the number of falls and the final level. They cover the four readings at the wrap from outer 1 to 2 at fine 7 (255), the two mixed ones at the wrap from outer 0 to 1 at fine 5 with `g` high (125), which the previous windows read as 133 in the second, and the two mixed ones at the 16th wrap at fine 6 (2046, with `ovf` high in the first and low in the second). `signoff sim signoff/tailtimer.toml logic_smoke` gave 0 failures at tt, ss_cold and ff_hot with these windows, with `ready` 9.20, 17.62 and 6.46 ns after `stop_q`. With the decoder's inputs also held until `done` it gave 0 failures at tt, with `ready` 9.44 ns after `stop_q`, and was not rerun at the other corners before the CI run. With `g` tied low in the wrapper, the same bench gives 2 failures (the two conversions with `g` high).

In the whole circuit the outer counter and the decoder read `q[7]` through one bridge with one threshold, so no whole-circuit run in d_cosim can show the mixed readings. They are covered by the testbenches and the smoke bench alone.

## Logic bench around the model

`benches/logic.py` (row `logic_bench`) runs `benches/logic_tb.sv` in Icarus with the timed model of the analog core (`model/tailtimer_model.sv`), noise off and the fixed parameter file `tests/cases/logic/bench.params`, around the flow's routed netlist with its SDF. It runs the whole bench twice, with the slow SDF and with the fast one, and fails when the netlist or either SDF is missing, or when fewer than 10,000 conversions were checked.

Every conversion's code is checked twice. Against the model's noise-free sample position it must be the floor of that position. The latches decide 19 to 22 ps after the sample, so a sample up to 0.113 step before a boundary may also read the code after it. Against the interval, the code plus one half must lie within 1.06 step of the interval over the step plus the zero-interval position. That is half a step, the window, the fine widths and the 0.44 step of drift after release that is still to come at the zero-interval sample. A failure prints one line with the conversion's number, interval, code and expected code.

| Conversions | Count |
|---|---|
| random intervals over the whole range, overflow included | 4,000 |
| every boundary from 1 to 2048, at 0.04 step before, the window plus 0.04 step before, and 0.04 step after | 6,144 |
| overflow (`ovf` and 2047) | 60 |
| 0.1 and 0.9 step into every fine code of periods 0, 15, 16, 127, 128, 254 and 255, with the advance set to 0.5 and to 3.5 steps by the model's coast | 224 |
| Stop before Start, 25 ps to 50 ns early | 100 |
| arm pulse between `done` and `capture`, 2 ns and 1.25 stage delays wide, then a conversion with no other arm | 50 + 50 |

Icarus takes the SDF on the kit's timed cell models, compiled with `-gspecify` and `-Tmax` for the slow SDF or `-Tmin` for the fast one. The kit's timed library does not compile because of `lpflow_bleeder_1`, so its include guard is defined. Icarus's SDF reader splits escaped instance names at their dots, and it did not apply the wire delays (`INTERCONNECT`) to this netlist. The bench therefore copies the netlist and the SDF with plain names and adds each wire delay to the delays of the cell that it drives. The bench checks that the delays land: the chain delay from `done` to the code register's clock in the simulation must match the sum in the SDF within 1 ps a cell. On the routed netlist (`signoff sim signoff/tailtimer.toml logic --corner tt` on this tree) that was 10.463 ns at the slow corner and 3.710 ns at the fast one, equal to the SDF sums. The capture margin, the capture edge less the last change on the code register's D pins over every conversion, was 7.47 ns at the slow corner and 2.71 ns at the fast one, with 0 failures in 10,405 conversions at each.

The model sets the counters where its ring comes to rest, `coast_steps` past its position at the freeze, so a sample in fine 4 to 7 sees the next P0 edge counted where the circuit's would. The 224 window conversions move that rest to both ends of the advance budget. A decoder that trusts the inner count at fine 4 and 5 fails them (a test in `tests/test_logic_bench.py` checks that on a copy). The model never leaves `q[7]` between levels, so the outer count is never one off, and the decoder testbenches above cover those readings. On this tree the bench gave 0 failures in 10,629 conversions at each SDF corner, with a capture margin of 7.21 ns (slow) and 2.31 ns (fast).

The planted slip `tests/faults/logic_code_reset.patch` takes the reset off the code register, so `arm` clears `ready` but leaves the last code on the pins. The fault check of `signoff run` applies it to a copy, rebuilds the flow and expects the row `logic_bench` to fail. The decoder testbenches do not catch it, because they simulate only the decoder and the outer counter.

## Reset test

`benches/reset.py` (row `logic_reset`) runs the flow's netlist on the kit's functional models. Every input is held at its idle level, `arm` is pulsed, and each of the 14 output bits that is unknown or floating is counted as `unknown_outputs`. The tests plant one flop without reset and one undriven output on copies of the netlist, and each gives 1.
