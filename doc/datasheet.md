# Tailtimer datasheet

Tailtimer is a time-to-digital converter hard macro for a SPAD time-of-flight sensor on SKY130. It turns the interval between a Start edge (laser fire) and a Stop edge (photon) into an 11-bit code with a trimmed step of 204 ps, so 2048 codes span about 418 ns. It runs from 1.62 to 1.98 V over -40 to 85 C.

A Start edge releases a four-stage gated ring oscillator from a fixed state, and a Stop edge samples its eight phases in StrongARM latches and then freezes it. The phases give the three fine bits, an inner Johnson counter of TSPC flops on phase P0 gives the next four, and an outer Johnson counter in standard cells gives the top four. A beta-multiplier bias with a Vgs/R reference and a 5-bit current DAC set the ring's current, which the host trims against its reference clock after enable, and again whenever the temperature or the supply has moved.

```
 start ──► edge_capture ──start_q──► run gate ──run──┐
                                                      ▼
 stop ───► edge_capture ──stop_q──► replica stages ──► ring (4 delay_cell, 8 phases)
              ▲ set (ovf)              │   │ freeze        │ p0..p7         │ P0, P4 buffered
              │                        │   └──sample──► sampler (8 sa_latch)  ▼
              │                        │                    │        inner counter (8 TSPC), h, g
 enable ──► bias_core ──► trim_dac ──vbn, vbp──► ring, replicas │        │
 trim[4:0] ────────────────┘                                    ▼        ▼
 arm ─────────────────────────────────────────────────► logic (outer counter, decoder,
                                                          conversion control) ──► code[10:0], ready
```

## Pins

| Pin | Dir | Function |
|---|---|---|
| `start`, `stop` | in | 1.8 V edges, driven through 50 ohm with 100 ps rise. Only the first rising edge of each after an arm counts |
| `enable` | in | high powers the bias. Low holds the ring still and leaves only leakage. Must be low while the supply comes up, and rise only once the supply is within its range, because the line filters' timers are reset only while it is low |
| `arm` | in | high clears and holds the converter. Its falling edge arms it |
| `trim[4:0]` | in | ring current trim, static during a conversion |
| `code[10:0]` | out | result, valid from `ready` until the next `arm`. 0 for a Stop before Start, 2047 on overflow |
| `ready` | out | high once `code` is valid |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Operation

`enable` must be low while the supply comes up and rises only once the supply is within its range, because the line filters' timers are reset only while it is low. The host then raises `enable` and waits 2 us before the first conversion. At tt, ss_cold and ff_hot the bias reaches 95% of its current within 568 ns of enable at trim codes 0, 16 and 31, and the line filters' bypass opens 1.66 to 1.95 us after enable (`signoff sim signoff/tailtimer.toml bias --corner C` at each of the three corners on commit 11e164b, see the bias notes). When the bypass opens, the ring current is still up to 0.60% from its operating point (tt, code 0), against the 0.1% of the specification, and the filter's own time constant of about 29 us then sets the rest. The host sets `trim` against its reference clock after enable, and again whenever the temperature or the supply has moved, because at a fixed code the step follows both (the curve below, of the earlier design, gives the step against the code at three corners). It then holds `arm` high for at least 2 ns and lowers it. The first Start edge releases the ring, and the first Stop edge samples and freezes it. `code` is valid when `ready` rises and stays until the next `arm`.

| Timing | Slow corner | Fast corner | Source |
|---|---|---|---|
| `stop_q` to `ready` at its pin, through `done`, the capture chain and the `ready` flop | 15.9 ns | 5.45 ns | `flow` bench, OpenSTA on the routed logic, ss_n40C_1v60 and ff_n40C_1v95, 5% derate |
| `code` settled at its pins before `ready` rises | 2.02 ns | 0.74 ns | same |
| Stop pin to `ready` in the whole circuit | 17.8 ns (ss_cold) | 6.5 ns (ff_hot) | `logic_smoke`, routed netlist with the corner's SDF, from `stop_q` |

The code counts steps from the ring's release and carries a fixed offset of 0 to 3 codes, which the host measures once with Start and Stop driven together and subtracts. On the extracted core the `zero` bench read 1, 1 and 1 at tt, ss_cold and ff_hot (fresh-clone CI run of commit 50876bf). An interval longer than the range sets the overflow, which stops the conversion and gives 2047. A Stop before Start gives a code no higher than the zero-interval code. With `enable` low, the bias is off, the ring and its replica stages are held in their preset states, the inner counter is held in reset, and the pin receivers ignore Start and Stop.

## Performance

Figures marked (a) are from the fresh-clone `.ci/run` of commit 50876bf (2026-12-27), the present circuit with low-Vt latch nfets, mirrored latch tracks and a 1.68 um first-stage pfet in the buffers (`signoff run signoff/tailtimer.toml`, bench by bench as named, read from each bench's log in `build/signoff/tailtimer/spec`). That run took longer than the two hours of CI, and its sweep of every fine code now runs outside CI (`make fine-sweep`). Figures marked (c) are from `signoff sim` runs of the present circuit: the fine-code widths at ss_cold (named in their failure note) and the standby rows with the bench's 20 ps step (run on 2026-12-27 after the CI run). Every transistor run simulates the drawn ring core from its extraction (capacitance only) and the other analog blocks from their schematics with estimated wire loads. "Extracted" figures are such transistor runs. "Model" figures come from the timed model, whose parameters are block runs on the same netlists at that corner and sample. "Logic" figures come from the routed gate netlist of the stock OpenROAD flow. The corners are tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, high resistance and capacitance) and ff_hot (85 C, 1.98 V, low resistance and capacitance). A range is the least and greatest over the 8 fixed-seed mismatch samples of that corner. Figures that miss their limit stand in `signoff/pending` with their reasons.

| Parameter | Source | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|---|
| Step after trim, core as it converts (ps) (a) | extracted, `trim` | 202.82 | 204.32 | 202.43 | 196 to 212 |
| Trim code chosen (a) | extracted, `trim` | 9 | 22 | 12 | (budget 2 to 29) |
| Start delay after release (ps) (a) | extracted, `trim` | -22.10 | -5.25 | -64.59 | at most 61 (project) |
| Longest first-round step over the settled step (a) | extracted, `trim` | 1.100 | 1.041 | 1.107 | at most 1.15 (project) |
| Time error after release (ps) (a) | extracted, `trim` | 0.04 | 0.29 | 0.53 | at most 61 (project) |
| Step while converting (ps) (a) | extracted, `intervals` | 202.74 | no value | 202.38 | 196 to 212 (project) |
| Code error at five placed intervals (steps) (a) | extracted, `intervals` | 0.665 | no value | 1.000 | at most 1 |
| Code error at two freezes on the first inner wrap (steps) (a) | extracted, `intervals` | 0.189 | no value | 0.257 | at most 1 (project) |
| Code error at 37.3 ns (steps) (a) | extracted, `convert` | 0.497 | | | at most 1 |
| Zero-interval offset (steps) (a) | extracted, `zero` | 1 | 1 | 1 | 0 to 3 |
| Code error of Stops 0.1 and 0.9 step into every fine code, against the ring's own count at the read instant that the aperture search gives (steps) (a) | extracted, `sweep` | 1 | 2 | 1 | at most 1 (project) |
| Latches deciding against their own phase pair (a) | extracted, `phases` | 0 | 0 | 0 | 0 (project) |
| Largest \|DNL\| (steps) (a) | model, `model` | 0.098 to 0.179 | 0.115 to 0.195 | 0.082 to 0.131 | at most 0.35 (stretch 0.2) |
| Largest \|INL\|, endpoint fit (steps) (a) | model, `model` | 0.077 to 0.167 | 0.114 to 0.206 | 0.070 to 0.132 | at most 1.0 |
| Codes falling as the interval grows (a) | model, `model` | 0 to 0 | 0 to 0 | 0 to 0 | 0 |
| Largest fine-step width error as the latches see it (steps) (a) | extracted block runs, `model` | 0.067 to 0.224 | 0.066 to 0.227 | 0.048 to 0.174 | at most 0.25 (project) |
| Largest fine-code width error, Stop swept over one ring period on the converting core (steps) (c) | extracted, `latch_sweep` | | 0.385 and 0.163 (samples 1 and 2) | | at most 0.25 (project) |
| Single-shot sigma at 400 ns, quantization excluded, estimate from .noise (steps) (a) | model, `model` | 0.123 | 0.103 | 0.133 | at most 0.3 (stretch 0.2) |
| Model step against the transistor step (%) (a) | model and extracted, `agree` | 0.001 | 0.001 | 0.002 | at most 3 |
| Model code against the transistor code (steps) (a) | model and extracted, `agree` | 1 | 1 | 1 | at most 1 |
| Stage jitter at 400 ns, estimate from .noise (steps) (a) | schematic with the extracted wiring, `noise` | 0.100 | 0.083 | 0.112 | at most 0.15 (project) |
| Shared-line noise at 400 ns, estimate from .noise (steps) (a) | schematic, `noise` | 0.071 | 0.061 | 0.069 | at most 0.12 (project) |
| Bias settling to 95% (ns) (a) | schematic, `bias` | 566.4 | 568.3 | 503.5 | at most 1000 |
| Phase margin of the bias follower loop (deg) (a) | schematic, `bias_loop` | 67.6 | 90.1 | 63.3 | at least 45 |
| Bypass of the line filters after enable (ns) (a) | schematic, `bias` | 1881 | 1947 | 1707 | at most 2000 (project) |
| Ring current from its operating point at the bypass, worst of codes 0, 16 and 31 (%) (a) | schematic, `bias` | 0.604 | 0.162 | 0.555 | at most 0.1 (project) |
| Net charge from a filtered line in the first round (fC) (a) | extracted, `trim` | 17.3 | 21.1 | 29.4 | at most 1 (project) |
| Power while converting (mW) (a) | extracted and logic, `power` | 1.675 | | | at most 1.5 at tt |
| Supply current, enable low, after 1.5 us (uA) (c) | extracted, `standby` | 0.113 | 0.043 | 4.444 | at most 10 |
| Ring edges, enable low, pins toggling (c) | extracted, `standby` | 0 | 0 | 0 | 0 |

| Logic | Source | Slow corner | Fast corner | Specification |
|---|---|---|---|---|
| Routing violations | logic, `flow` | 0 | | 0 |
| Worst setup slack, 5% derate (ns) | logic, `flow` | 0.518 | 0.430 | at least 0 |
| Worst hold slack, 5% derate (ns) | logic, `flow` | 0.583 | 0.180 | at least 0 |
| Failures of the logic bench around the model | logic and model, `logic` | 0 | | 0 |
| Unknown outputs after arm | logic, `reset` | 0 | | 0 |

The error against the interval is the code plus one half, less the ring's position at a zero-interval sample in the same run plus the interval over the trimmed step, so it also sees a ring that runs at another step than the trim found, or that starts late. The DNL and INL are taken over the codes above the zero-interval code. At ss_cold the latches read the zero-interval conversion before the ring is released, so `intervals` gives no value there (see `signoff/pending`).

## Power

The converter draws 1.675 mW while converting at tt, against the specification's 1.5 mW, so the row is missed and stands in `signoff/pending`. Each block of the analog core is fed from its own 0 V sense source on the one supply in the `power` bench, during one conversion of 200 ns, and its share is its mean power from 2 ns after Start to Stop. In the extracted core the ring's share is every transistor with its drain or source on a phase or on a stage's own net, and the rest of the core (buffers, latches, clock copy and drivers, and the dummy stages' leakage) is the second row. The shares add up to the single supply to within 0.01% (0.000% in this run, and the bench fails beyond 1%). The logic's figure is OpenSTA's `report_power` on the routed netlist with the switching that the same run dumped from arm to `ready`. The figures come from the fresh-clone CI run of 50876bf, at tt only, where the specification sets its limit. The wider first stage of the buffers and the low-Vt latches added 0.031 mW against the run of 0e7cc1c (1.644 mW).

| Block (mW, converting, tt) | Extracted core | Plan |
|---|---|---|
| Ring, 4 stages | 0.732 | 0.55 |
| Phase buffers, latches, the latch clock's copy and drivers | 0.486 | 0.30 |
| Inner counter, `h` and `g` | 0.133 | 0.25 |
| Bias core, trim DAC and line filters | 0.236 | 0.12 |
| Front end (receivers, capture flops, replica stages, run gate) | 0.0004 | 0.05 |
| Transistors, one supply | 1.587 | |
| Logic, routed netlist with the run's own switching | 0.088 | 0.10 |
| Total | 1.675 | 1.37 |

The ring and the buffers draw more than the plan, because the resized stage draws about 2.4 times the earlier stage's current and the buffers' first stages drive the latch inputs and the drawn wiring. The bias core and DAC draw about twice their row. The replica stages run only between the sample and the freeze, so the front end draws almost nothing while the ring runs.

In the run of 50876bf, once the conversion was over and the ring frozen, the core drew 0.707 mW at tt, of which the frozen ring takes 0.314 mW, most of it through the steering pairs. A converter that is enabled and waiting therefore draws about that much at typical.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| Ring core (4 delay cells, 8 phase buffers, 8 latches, clock copy and drivers, dummies) | 11245 | drawn, `ring_core.area_um2` of `signoff/ring_core.toml`, fresh-clone CI run of 50876bf |
| Logic | 7129 (2992 of cells) | the flow's die, 84.4 um square at 35% use |
| Bias core and trim DAC | about 8200 | estimate: twice the device area of their schematics (2226 and 1899 um2), not drawn |
| Front end and inner counter | about 2100 | estimate: twice the device area, not drawn |
| Total | about 28,000 | |

The model bench does not print an area, which is listed in `signoff/pending`.

## Curves

The curves below come from runs of the earlier design (the schematic core with 2.5 fF of estimated wiring on each phase and the latches on the ring nodes), since `make datasheet-plots` has not been run on the present one. They show the shape of each figure, not the present values, which are in the Performance table.

The step against the trim code, with the core as it converts (schematic, `trim_sweep` runs of `make datasheet-plots`). At typical the step hardly moves from code 0 to 2, and at ss_cold code 31 gives 189 ps, so the trim covers each corner with spare codes on the side that matters.

![Step against trim code](plots/trim.png)

The transfer of the model at typical, with no noise, from its sweep:

![Transfer](plots/transfer.png)

DNL and INL from the model's code density at typical (131,072 conversions, no noise, codes above the zero-interval code, endpoint fit). The wide first codes are the ring's slow first switches after release.

![DNL and INL](plots/linearity.png)

Single shots at 400 ns from the model at typical, with the noise estimated from `.noise`:

![Single shots at 400 ns](plots/histogram.png)

The eight phases at release and the sample and freeze after Stop, bench `convert` at typical:

![Release](plots/release.png)

![Freeze](plots/freeze.png)

## Layout

The ring core (four delay cells with a dummy at each end, eight phase buffers, eight latches, the latch clock's copy of a buffer stage and its two drivers) is drawn by `layout/ring_core.tcl` in Magic, in columns of one stage with its two buffers and two latches. It measures 143 um by 79 um (11245 um2), is DRC clean in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS (fresh-clone CI run of 50876bf). The eight phases run as equal tracks in one channel and carry 13.78 to 14.26 fF of extracted wiring each, and every transistor figure of this datasheet's Performance table comes from a run with the extracted core. The ring core layout notes give the floorplan and the matching.

![Ring core layout](plots/ring_core.png)

## Known limitations

- At ss_cold the latches used to decide late and lopsided: the mids crossed near the input pair's threshold and the drawn latch coupled its clock and tail unevenly. Low-Vt latch nfets, mirrored latch tracks and a 1.68 um first-stage pfet in the buffers cut the largest fine-code width error of the Stop sweep on transistors from 1.004 and 1.144 step to 0.385 and 0.163 step in two mismatch samples, against the project's 0.25; after three recorded attempts the row stands in `signoff/pending` as unmet with that figure. The rest follows the mismatch of the buffers' minimum first-stage nfet and of the ring (failure note on the fine-code widths at ss_cold).
- The ring's step in a conversion depends on the conversions before it, by up to 0.6% at tt, because the bias lines recover slowly from each release and freeze. The model does not carry it, which is why it reads one code below the circuit at 21.7 ns in `agree`.
- In the earlier design the noise at 400 ns was about twice the 0.3 step limit at tt and ff_hot, with the stage's flicker and the shared lines' white noise both over their budgets after three recorded attempts each (`doc/attempts/`). The present design's noise is in the noise notes.
- The whole-circuit benches take the latches' read instant from an aperture search whose bracket ends before the latch clock's crossing at ss_cold (-280 ps against the -20 ps of the model's latch deck, run of 50876bf). At ss_cold that makes `intervals` stop with "the sample comes before the release" and makes the sweep's codes read 1 or 2 above the ring's own count at that instant; the search is not mended yet (see the failure note on the zero-interval sample at ss_cold).
- At ss, 85 C and 1.62 V the bias misses its 1 us start-up at every trim code, up to 1.63 us at code 0, and the bypass opens with the ring current still up to 3.9% off (`bias` bench at the crossing `ss_hot_low_supply` on commit 11e164b, see the crossings notes).
- On the present design too, the step at ss, 85 C and 1.62 V stays above 212 ps at trim code 31, the trim's fastest, so no code reaches the specification's window there: 231.42 ps with typical R and C, with the analog core on transistors (`signoff sim crossings/crossings.toml trim --corner ss_hot_low_supply --samples 0` on commit 2096137). The earlier design gave 220 ps there.
- At the other crossings of the earlier design the trim did not cover every case either: at ff, 85 C and 1.98 V with high R and C code 31 is needed, and at ff, -40 C and 1.98 V the ring is not starved (see the crossings notes).
- The model sets the inner counter at the freeze with no counter delay and never leaves the last inner stage between levels, so the logic bench around it does not reach the decoder's one-behind and mixed-wrap branches. The decoder testbenches and `logic_smoke` cover them.
- After the freeze, some phase nodes rest at intermediate levels (about 0.45 V at typical) until the next arm.
