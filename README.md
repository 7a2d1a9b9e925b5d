# Tailtimer

Tailtimer is a time-to-digital converter hard macro for a SPAD time-of-flight sensor on SKY130. One channel turns the interval between a laser-fire Start edge and a photon Stop edge into an 11-bit code with a 200 ps step and more than 400 ns of range. Start releases a four-stage gated ring oscillator from a fixed state, and Stop samples its eight phases in StrongARM latches and then freezes it. The phases give the three fine bits, a TSPC Johnson counter on phase P0 gives the next four, and an outer Johnson counter in standard cells gives the top four. A beta-multiplier bias with a Vgs/R reference and a 5-bit current DAC set the ring's step, which the host trims to 204 ps. The two bias lines reach the ring through RC filters of about 29 us, bypassed for the first 1.7 to 1.9 us after enable while the bias settles.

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

The whole converter is signed off in `signoff/tailtimer.toml`, with the ring core simulated from its schematic. Its latches read the phase buffers' first stages, and each ring node and buffer output carries the wiring of a trial extraction of the new floorplan plus 10% (14.7 and 9.3 fF, see `doc/layout.md`). The drawn ring core (`layout/ring_core.tcl`, 7505 um2) is still the earlier floorplan with the latches on the ring nodes and the earlier stage, so its LVS against the new schematic and its extraction are open, and no figure below comes from an extracted core (see `signoff/pending`). The table below is still the one that `signoff run signoff/tailtimer.toml` wrote in the fresh-clone `.ci/run` of commit e34a63c, on the earlier stage with the latches on the ring nodes and 2.5 fF of estimated wiring, except the rows of the power and of the zero-interval code, which give the present design's figures from the run of f81abee named below. The fresh-clone `.ci/run` of the present design at commit f938dd4 (2026-12-24, 82.2 min on 8 cores, empty HOME) ended SIGNOFF OPEN for both configurations, with everything that failed in `signoff/pending`. In it `tailtimer` met 32 of its 40 rows, including the zero-interval code (0 at tt, ss_cold and ff_hot). It missed the power at tt (1.557 mW), the DNL and fine-step width at ss_cold in mismatch samples (0.90 and 0.81 step), the bypass error (0.60% at tt) and the release charge (25.7 fC at ss_cold). The three intervals rows gave no value at ss_cold and ff_hot, where the whole-circuit transient stopped with a time step too small, and the latch fault, which the phases bench does not catch on the buffered latches, was not caught. The earlier run of commit f81abee (91.7 min, the same circuit with the bias decks' earlier line loads) ended SIGNOFF FAIL, because the power, DNL, fine-step width and intervals misses and the latch fault were not yet in `signoff/pending`. At tt it gave a ring step of 205.37 ps against a trim step of 205.47 ps, a code error of 0.556 step and a wrap error of 0.494 step. "On the schematic" figures are transistor runs, the model rows (DNL, INL, code reversals, sigma, fine-step width) come from the timed model fed by block runs on the schematic at the same corner and sample, and the flow and logic rows come from the routed netlist. The status column is signoff's. The Where column names the corner (and sample) of the worst figure. Every row that is not met stands in `signoff/pending` with its reason, and so do the parts not built.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Step, with the trim code chosen at the corner | at least 196, at most 212 | 202.89 | ps | ff_hot | 202.89 | 203.89 | met on the schematic |
| Code error at five intervals from 1 to 60 ns, two within 20 ps of a phase boundary and one within 20 ps of an outer-counter increment | at most 1 |  | step |  |  |  | not judged: intervals ran past its 45 minute time-out at tt and ss_cold (the ff_hot figures are given above) |
| Whole circuit converts one interval at typical | at most 1 | 0.66 | step | tt | 0.66 | 0.66 | met on the schematic |
| Code at zero interval, before any offset subtraction | at least 0, at most 3 | 0 | step | tt, ss_cold, ff_hot | 0 | 0 | met on the schematic (present design, fresh-clone CI run of f81abee; the earlier design read 2) |
| Bias at 95% of its final current after enable | at most 1000 | 449.84 | ns | ss_cold | 373.26 | 449.84 | met on the schematic |
| Phase margin of the bias follower loop, probed without breaking its operating point | at least 45 | 62.307 | deg | ff_hot | 62.307 | 88.723 | met on the schematic |
| Power while converting | at most 1.5 | 1.557 | mW | tt | 1.557 | 1.557 | missed on the schematic (present design, fresh-clone CI run of f81abee; the earlier design drew 0.9836) |
| Ring edges with enable low while Start and Stop toggle | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Supply current with enable low (leakage only) | at most 10 | 13.147 | uA | ff_hot | 2.5239 | 13.147 | missed on the schematic |
| Largest \|DNL\| over the full range, fixed-seed mismatch | at most 0.35 | 0.4318 | step | ff_hot sample 4 | 0.0501 | 0.4318 | missed on the model fed by schematic block runs |
| Largest \|INL\| after an endpoint fit over the full range, fixed-seed mismatch | at most 1 | 1.575 | step | ff_hot sample 1 | 0.0786 | 1.575 | missed on the model fed by schematic block runs |
| Codes that fall as the interval grows, over the full range, fixed-seed mismatch | at most 0 | 0 | codes | tt sample 1 | 0 | 0 | met on the model fed by schematic block runs |
| Single-shot sigma at a 400 ns interval, quantization excluded (estimate from .noise) | at most 0.3 | 0.56255 | step | ff_hot | 0.21338 | 0.56255 | missed on the model fed by schematic block runs |
| Stretch: largest \|DNL\|, fixed-seed mismatch | at most 0.2 | 0.4318 | step | ff_hot sample 4 | 0.0501 | 0.4318 | missed on the model fed by schematic block runs (stretch) |
| Stretch: single-shot sigma at 400 ns | at most 0.2 | 0.56255 | step | ff_hot | 0.21338 | 0.56255 | missed on the schematic (stretch) |
| Model step against the transistor step | at most 3 | 0.05 | % | ff_hot | 0.038 | 0.05 | met on the model against the schematic |
| Model code against the whole-circuit transistor code at the same intervals | at most 1 | 1 | step | ss_cold | 0 | 1 | met on the model against the schematic |
| Self-checking logic bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met on the routed logic |
| Outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met on the routed logic |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met on the routed logic |
| Worst setup slack, slow corner, 5% derate | at least 0 | 0.5182 | ns | tt | 0.5182 | 0.5182 | met on the routed logic |
| Worst hold slack, slow corner, 5% derate | at least 0 | 0.5832 | ns | tt | 0.5832 | 0.5832 | met on the routed logic |
| Worst setup slack, fast corner, 5% derate | at least 0 | 0.4302 | ns | tt | 0.4302 | 0.4302 | met on the routed logic |
| Worst hold slack, fast corner, 5% derate | at least 0 | 0.1805 | ns | tt | 0.1805 | 0.1805 | met on the routed logic |
| Step of the ring as it converts, from the settled P0 rises of the longest conversion | at least 196, at most 212 |  | ps |  |  |  | not judged: intervals ran past its 45 minute time-out at tt and ss_cold (the ff_hot figures are given above) |
| Code error of conversions frozen within 15 ps of the P0 edge of the first inner wrap | at most 1 |  | step |  |  |  | not judged: intervals ran past its 45 minute time-out at tt and ss_cold (the ff_hot figures are given above) |
| Code error against the ring's own count of Stops 0.1 and 0.9 step into every fine code, in the first inner period and across the first outer increment | at most 1 | 1 | step | tt | 1 | 1 | met on the schematic |
| Largest fine-step width error against the mean width, as the latches see the phases, fixed-seed mismatch | at most 0.25 | 0.1844 | step | tt sample 4 | 0.022 | 0.1844 | met on the model fed by schematic block runs |
| Latches whose decision disagrees with the sign of their own phase pair at the sample | at most 0 | 0 | latches | tt | 0 | 0 | met on the schematic |
| Delay cell's own jitter at 400 ns, white and flicker, estimate from .noise | at most 0.15 | 0.51932 | step | ff_hot | 0.15005 | 0.51932 | missed on the schematic |
| Shared bias lines' relative current noise times 400 ns, estimate from .noise | at most 0.12 | 0.2265 | step | ff_hot | 0.15414 | 0.2265 | missed on the schematic |
| Time error of the ring in the first 20 ns after release, at most 0.3 step | at most 61 | 24.33 | ps | ff_hot | 1.89 | 24.33 | met on the schematic |
| Ripple of the ring stage current 600 ns after a 100 mV supply step (bias loop stability) | at most 0.1 | 0.0078136 | % | ss_cold | 0.00498 | 0.0078136 | met on the schematic |
| Noise of the bias resistor in .noise against 4kTR (the kit resistor makes noise) | at least 0.8, at most 1.2 | 0.88157 |  | ss_cold | 0.88157 | 1.0926 | met on the schematic |
| Ring stage current against its operating point while the line filter's bypass opens and for 300 ns after | at most 0.1 | 0.056441 | % | tt | 0.0176 | 0.056441 | met on the schematic |
| Line filter's bypass open after enable | at most 2000 | 1921.2 | ns | ss_cold | 1671.1 | 1921.2 | met on the schematic |
| Noise of the line filter's resistor in .noise against 4kTR (the kit resistor makes noise) | at least 0.8, at most 1.2 | 0.88157 |  | ss_cold | 0.88157 | 1.0926 | met on the schematic |
| Net charge the ring takes from a filtered bias line by the end of its first round after release, the larger line | at most 1 | 50.097 | fC | ff_hot | 13.599 | 50.097 | missed on the schematic |
| Gate netlist of the logic in d_cosim: plain, boundary, overflow, Stop-before-Start and mixed wrap-reading codes | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Inner counter held in reset with enable low after a finished conversion | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

The drawn ring core's own configuration, `signoff/ring_core.toml`, passes DRC (KLayout deck and Magic's full rules), LVS and extraction in the same run (its trim bench there lacked the line filter among its cells and gave no figure, mended after the run), and its one row, the step of the extracted core, is missed: in the CI run of 0326686 the trim search stopped at code 31 with 623.1, 639.2 and 706.8 ps at tt, ss_cold and ff_hot, because each phase carries 22.6 to 23.5 fF of drawn wiring.

The planted faults `latch_inputs_swapped` (one latch with its inputs swapped, row `latch_decisions`) and `logic_code_reset` (the code register without its reset, row `logic_bench`) were both caught in the run of e34a63c. The layout fault (`tests/faults/layout_long_phase_wire.patch`) and the model fault (`tests/faults/starving_minimum_size.patch`) are built but not entered, because the rows they aim at cannot pass without them (see `signoff/pending`).

## Use

`enable` must be low while the supply comes up and rises only once the supply is within its range, because the line filters' timers are reset only while it is low. The host then raises `enable`, waits 2 us for the bias and its line filters, sets `trim` against its reference clock, pulses `arm`, and then sends Start and Stop. It sets `trim` again whenever the temperature or the supply has moved, because at a fixed code the step follows both. `code` is valid from `ready` until the next `arm`. The code counts steps from the ring's release and carries a fixed offset of 0 to 3 codes, which the host measures once with Start and Stop driven together and subtracts (0 at tt, ss_cold and ff_hot in the `zero` bench of the fresh-clone CI run of f81abee). Overflow gives 2047 and a Stop before Start gives a code no higher than the zero-interval code.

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

Outside CI, `make crossings` runs the shortest bench of each block at the crossings of the supply, temperature and passive ranges, `make datasheet-plots` makes the runs and the curves of the datasheet (`doc/plots/`), and `make layout-plot` redraws the layout plot. The results of the crossings are kept in `doc/crossings.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics |
| `spice/` | the levels above the leaves, hand-written SPICE, and the logic's d_cosim wrapper |
| `rtl/` | logic in SystemVerilog, synthesis script, the d_cosim wrapper and its images |
| `flow/` | the stock OpenROAD flow's configuration, constraints and script for the logic |
| `model/` | the timed real-number model of the analog core and its driver |
| `layout/` | the Magic Tcl script that draws the ring core |
| `benches/` | ngspice decks and the command benches with their measurement code |
| `tests/` | tests of the measurement code and the logic, and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration and runner of the crossings, outside CI |
| `doc/` | design notes, the design review and the notes on design failures |
