# Tailtimer

Tailtimer is a time-to-digital converter hard macro for a SPAD time-of-flight sensor on SKY130. One channel turns the interval between a laser-fire Start edge and a photon Stop edge into an 11-bit code with a 200 ps step and more than 400 ns of range. Start releases a four-stage gated ring oscillator from a fixed state, and Stop samples its eight phases in StrongARM latches and then freezes it. The phases give the three fine bits, a TSPC Johnson counter on phase P0 gives the next four, and an outer Johnson counter in standard cells gives the top four. A beta-multiplier bias with a Vgs/R reference and a 5-bit current DAC set the ring's step, which the host trims to 204 ps. The two bias lines reach the ring through RC filters of about 29 us, bypassed for the first 1.66 to 1.95 us after enable while the bias settles.

```
 start ──► edge_capture ──start_q──► run gate ──run──┐
                                                      ▼
 stop ───► edge_capture ──stop_q──► replica stages ──► ring (4 delay_cell, 8 phases)
              ▲ set (ovf)              │   │ freeze        │ p0..p7 ─► 8 phase buffers, P0, P4 on
              │                        │   └──sample──► sampler (8 sa_latch on the buffers) ▼
              │                        │                    │        inner counter (8 TSPC) + h
 enable ──► bias_core ──► trim_dac ──► bias_filter ──vbn, vbp──► ring, replicas
 trim[4:0] ────────────────┘                                    ▼        ▼
 arm ─────────────────────────────────────────────────► logic (outer counter, decoder,
                                                          conversion control) ──► code[10:0], ready
```

## Results

The whole converter is signed off in `signoff/tailtimer.toml`. Every whole-circuit bench simulates the drawn ring core (`layout/ring_core.tcl`, 11245 um2) from its extraction, capacitance only, with the bias core, trim DAC, line filters, front end and inner counter as schematics. Each ring node carries 13.78 to 14.26 fF of extracted wiring and each buffer output 9.11 to 9.13 fF (see `doc/layout.md`). signoff labels every transistor row "on the schematic", because the undrawn blocks are schematics in the same runs. The model rows (DNL, INL, code reversals, sigma, fine-step width) come from the timed model fed by block runs on the same netlists at the same corner and sample, and the flow and logic rows come from the routed netlist. The status column is signoff's, and the Where column names the corner (and sample) of the worst figure. Every row that is not met stands in `signoff/pending` with its reason, and so do the parts not built.

The table below is the one that `signoff run signoff/tailtimer.toml` wrote in the fresh-clone `.ci/run` of commit 50876bf (2026-12-27, started 02:39, empty HOME). That run took longer than the two hours that CI allows (its spec check alone took 105 minutes), and it ended SIGNOFF FAIL; the commits after it change what CI runs, not the circuit, and no complete CI run of them was made. In it 29 of the 40 spec items passed. The misses that were not on the list of open items were two:

- The standby rows at ss_cold and ff_hot gave no value: with steps of up to 100 ps in that bench, ngspice stepped back after the logic had moved on, and the Icarus shim of d_cosim reported a time reversal. The bench's largest step is now 20 ps, with which `signoff sim` gave no such error and the rows met at all three corners (0 ring edges; 0.1131, 0.0430 and 4.444 uA).
- The sweep of every fine code gave a code error of 2 at ss_cold. Every code there sits 1 or 2 above the ring's own count at the instant that the benches take for the latches' read, and that instant comes from the aperture search, which is pinned at the end of its bracket at ss_cold and 1.3 steps early (`doc/failures/intervals_ss_cold_zero_sample.md`). The same cause stops `intervals` at ss_cold. The sweep now runs outside CI (`make fine-sweep`), and the row stands in `signoff/pending` with this cause.

The rows that the latch change of commit 5111ae9 was made for hold in that run on the extracted core: at ss_cold the model gives a DNL of 0.115 to 0.195 step and an INL of 0.114 to 0.206 step in all 8 samples (0.52 to 0.98 and up to 1.24 before, with three samples undecided), no code falls in any sample, the fine-step width error as the latches see the phases is at most 0.227 step, and no latch decides against its own pair at any corner. The Stop swept over one ring period on transistors (row `latch_widths`, now outside CI with `make latch-sweep`) gave 0.385 and 0.163 step in two ss_cold samples (`signoff sim` on 5111ae9), against the project's 0.25, after three recorded attempts, and stands in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Step, with the trim code chosen at the corner | at least 196, at most 212 | 202.43 | ps | ff_hot | 202.43 | 204.32 | met on the schematic |
| Code error at five intervals from 1 to 60 ns, two within 20 ps of a phase boundary and one within 20 ps of an outer-counter increment | at most 1 |  | step |  |  |  | not measured |
| Whole circuit converts one interval at typical | at most 1 | 0.497 | step | tt | 0.497 | 0.497 | met on the schematic |
| Code at zero interval, before any offset subtraction | at least 0, at most 3 | 1 | step | tt | 1 | 1 | met on the schematic |
| Bias at 95% of its final current after enable | at most 1000 | 568.28 | ns | ss_cold | 503.5 | 568.28 | met on the schematic |
| Phase margin of the bias follower loop, probed without breaking its operating point | at least 45 | 63.268 | deg | ff_hot | 63.268 | 90.053 | met on the schematic |
| Power while converting | at most 1.5 | 1.6749 | mW | tt | 1.6749 | 1.6749 | missed on the schematic |
| Ring edges with enable low while Start and Stop toggle | at most 0 |  | edges |  |  |  | not measured |
| Supply current with enable low (leakage only) | at most 10 |  | uA |  |  |  | not measured |
| Largest \|DNL\| over the full range, fixed-seed mismatch | at most 0.35 | 0.195 | step | ss_cold sample 4 | 0.0823 | 0.195 | met on the schematic |
| Largest \|INL\| after an endpoint fit over the full range, fixed-seed mismatch | at most 1 | 0.2058 | step | ss_cold sample 8 | 0.0696 | 0.2058 | met on the schematic |
| Codes that fall as the interval grows, over the full range, fixed-seed mismatch | at most 0 | 0 | codes | tt sample 1 | 0 | 0 | met on the schematic |
| Single-shot sigma at a 400 ns interval, quantization excluded (estimate from .noise) | at most 0.3 | 0.13293 | step | ff_hot | 0.10283 | 0.13293 | met on the schematic |
| Stretch: largest \|DNL\|, fixed-seed mismatch | at most 0.2 | 0.195 | step | ss_cold sample 4 | 0.0823 | 0.195 | met on the schematic (stretch) |
| Stretch: single-shot sigma at 400 ns | at most 0.2 | 0.13293 | step | ff_hot | 0.10283 | 0.13293 | met on the schematic (stretch) |
| Model step against the transistor step | at most 3 | 0.002 | % | ff_hot | 0.001 | 0.002 | met on the schematic |
| Model code against the whole-circuit transistor code at the same intervals | at most 1 | 1 | step | tt | 1 | 1 | met on the schematic |
| Self-checking logic bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5% derate | at least 0 | 0.5182 | ns | tt | 0.5182 | 0.5182 | met |
| Worst hold slack, slow corner, 5% derate | at least 0 | 0.5832 | ns | tt | 0.5832 | 0.5832 | met |
| Worst setup slack, fast corner, 5% derate | at least 0 | 0.4302 | ns | tt | 0.4302 | 0.4302 | met |
| Worst hold slack, fast corner, 5% derate | at least 0 | 0.1805 | ns | tt | 0.1805 | 0.1805 | met |
| Step of the ring as it converts, from the settled P0 rises of the longest conversion | at least 196, at most 212 |  | ps |  |  |  | not measured |
| Code error of conversions frozen within 15 ps of the P0 edge of the first inner wrap | at most 1 |  | step |  |  |  | not measured |
| Code error against the ring's own count of Stops 0.1 and 0.9 step into every fine code, in the first inner period and across the first outer increment | at most 1 | 2 | step | ss_cold | 1 | 2 | missed on the schematic |
| Largest fine-step width error against the mean width, as the latches see the phases, fixed-seed mismatch | at most 0.25 | 0.2273 | step | ss_cold sample 7 | 0.0479 | 0.2273 | met on the schematic |
| Latches whose decision disagrees with the sign of their own phase pair at the sample | at most 0 | 0 | latches | tt | 0 | 0 | met on the schematic |
| Delay cell's own jitter at 400 ns, white and flicker, estimate from .noise | at most 0.15 | 0.11213 | step | ff_hot | 0.083361 | 0.11213 | met on the schematic |
| Shared bias lines' relative current noise times 400 ns, estimate from .noise | at most 0.12 | 0.071141 | step | tt | 0.061494 | 0.071141 | met on the schematic |
| Time error of the ring in the first 20 ns after release, at most 0.3 step | at most 61 | 0.53 | ps | ff_hot | 0.04 | 0.53 | met on the schematic |
| Ring start after release: intercept of the line through the settled P0 rises less the release time, at most 0.3 step | at most 61 |  | ps |  |  |  | not measured |
| Longest step between the first eight step events after release (phase-pair crossings) over the settled step | at most 1.15 | 1.1072 |  | ff_hot | 1.0406 | 1.1072 | met on the schematic |
| Ripple of the ring stage current 600 ns after a 100 mV supply step (bias loop stability) | at most 0.1 | 0.043821 | % | ss_cold | 0.019954 | 0.043821 | met on the schematic |
| Noise of the bias resistor in .noise against 4kTR (the kit resistor makes noise) | at least 0.8, at most 1.2 | 0.88157 |  | ss_cold | 0.88157 | 1.0926 | met on the schematic |
| Ring stage current against its operating point while the line filter's bypass opens and for 300 ns after | at most 0.1 | 0.6037 | % | tt | 0.16157 | 0.6037 | missed on the schematic |
| Line filter's bypass open after enable | at most 2000 | 1947.1 | ns | ss_cold | 1706.7 | 1947.1 | met on the schematic |
| Noise of the line filter's resistor in .noise against 4kTR (the kit resistor makes noise) | at least 0.8, at most 1.2 | 0.88157 |  | ss_cold | 0.88157 | 1.0926 | met on the schematic |
| Net charge the ring takes from a filtered bias line by the end of its first round after release, the larger line | at most 1 | 29.375 | fC | ff_hot | 17.341 | 29.375 | missed on the schematic |
| Gate netlist of the logic in d_cosim: plain, boundary, overflow, Stop-before-Start and mixed wrap-reading codes | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Inner counter held in reset with enable low after a finished conversion | at least 1 |  |  |  |  |  | not measured |

The drawn ring core's own configuration, `signoff/ring_core.toml`, passes DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction. Its one row, the step of the extracted core, gives 202.82, 204.32 and 202.43 ps at trim codes 9, 22 and 12 at tt, ss_cold and ff_hot (fresh-clone CI run of 50876bf, SIGNOFF OPEN), and stays open only because signoff counts it as met on the schematic, since the trim bench also needs the undrawn bias, DAC, filters and front end (see `signoff/pending`).

The planted faults are `latch_inputs_swapped` (one latch with its inputs swapped, in the schematic and the drawn core, row `latch_decisions`) and `logic_code_reset` (the code register without its reset, row `logic_bench`). In the run of 50876bf the logic fault was caught. The latch fault was not: the row `latch_decisions` holds without it at every corner now, but with it the phases bench stops, because the swapped latch's flip lies at the end of the latch deck's search range, so the row gets no value instead of a failing count, and signoff counts only a pass turned fail. It stands in `signoff/pending`.

## Use

`enable` must be low while the supply comes up and rises only once the supply is within its range, because the line filters' timers are reset only while it is low. The host then raises `enable`, waits 2 us for the bias and its line filters, sets `trim` against its reference clock, pulses `arm`, and then sends Start and Stop. It sets `trim` again whenever the temperature or the supply has moved, because at a fixed code the step follows both. `code` is valid from `ready` until the next `arm`. The code counts steps from the ring's release and carries a fixed offset of 0 to 3 codes, which the host measures once with Start and Stop driven together and subtracts (0, 0 and 1 at tt, ss_cold and ff_hot in the `zero` bench of the fresh-clone CI run of 0e7cc1c, on the extracted core). Overflow gives 2047 and a Stop before Start gives a code no higher than the zero-interval code.

| Pin | Dir | Function |
|---|---|---|
| `start`, `stop` | in | 1.8 V edges, driven through 50 ohm with 100 ps rise |
| `enable` | in | high powers the bias. Low holds the ring and leaves only leakage. Must be low while the supply comes up, and rise only once the supply is within its range, because the line filters' timers are reset only while it is low |
| `arm` | in | high clears and holds the converter. Its falling edge arms it |
| `trim[4:0]` | in | ring current trim, static during a conversion |
| `code[10:0]` | out | result |
| `ready` | out | high once `code` is valid |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

Run one conversion at typical with the default interval (37.3 ns, set any other from 0 to 420 ns with `INTERVAL_NS`) and print the code. Past full scale the code is 2047. A conversion shorter than about 27 ns gives no settled ring step, and the output says so in place of `ring_step_ps`:

    make convert

Run the tests:

    make test

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, which runs every bench at the typical, slow-cold and fast-hot corners and holds each figure to the specification:

    signoff run signoff/tailtimer.toml
    signoff run signoff/ring_core.toml

The first holds the whole converter to the specification, the second the drawn ring core (DRC, LVS, extraction and its step). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

The other tools are the kit's (`$PDK_ROOT/sky130A`), ngspice with d_cosim, xschem, Magic, KLayout, Yosys, Icarus Verilog, and OpenROAD with OpenSTA and the stock flow scripts in `$FLOW_HOME`. `.ci/run` installs Debian's `python3-pytest` when it is missing, builds everything from source (cell netlists, the logic through the stock OpenROAD flow, the d_cosim images with the flow's SDF, the timed model and the layout), runs the tests and runs signoff on both configurations.

Outside CI, `make crossings` runs the shortest bench of each block at the crossings of the supply, temperature and passive ranges, `make latch-sweep` sweeps the Stop over one ring period on the converting core at ss_cold in two mismatch samples (row `latch_widths` of `extra/latch_sweep.toml`, about 50 CPU minutes a sample), `make fine-sweep` places Stops 0.1 and 0.9 step into every fine code at the three corners (row `fine_sweep` of `extra/fine_sweep.toml`, about 150 CPU minutes in the CI run of 50876bf), both outside CI because its two hours do not hold them with the rest, `make datasheet-plots` makes the runs and the curves of the datasheet (`doc/plots/`), and `make layout-plot` redraws the layout plot. The results of the crossings are kept in `doc/crossings.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics |
| `spice/` | the levels above the leaves, hand-written SPICE, and the logic's d_cosim wrapper |
| `rtl/` | logic in SystemVerilog, synthesis script, the d_cosim wrapper and its images |
| `flow/` | the stock OpenROAD flow's configuration, constraints and script for the logic |
| `model/` | the timed real-number model of the analog core and its driver |
| `layout/` | the Magic Tcl scripts that draw the ring core and its leaf cells |
| `benches/` | ngspice decks and the command benches with their measurement code |
| `tests/` | tests of the measurement code and the logic, and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration and runner of the crossings, outside CI |
| `extra/` | the configurations of the two sweeps on transistors that run outside CI |
| `doc/` | design notes, the design review and the notes on design failures |
