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

The code counts steps from the ring's release and carries a fixed offset of 0 to 3 codes, which the host measures once with Start and Stop driven together and subtracts. On the present design the `zero` bench read 0 at tt, ss_cold and ff_hot (fresh-clone CI run of commit f81abee). An interval longer than the range sets the overflow, which stops the conversion and gives 2047. A Stop before Start gives a code no higher than the zero-interval code. With `enable` low, the bias is off, the ring and its replica stages are held in their preset states, the inner counter is held in reset, and the pin receivers ignore Start and Stop.

## Performance

Note that the tables below describe the earlier design (latches on the ring nodes, the earlier stage and bias, 2.5 fF of estimated wiring on each ring phase), not the present schematic. The present design's trim and noise figures are in the stage, noise and bias notes, its power at the head of the Power section, and its open rows in `signoff/pending`. Every figure below is from the fresh-clone `.ci/run` of commit e34a63c on 2026-12-23 and 24 (`signoff run signoff/tailtimer.toml`, table `build/signoff/tailtimer/spec/values.csv`), bench by bench as named, except the power at ss_cold and ff_hot, which come from `signoff sim signoff/tailtimer.toml power` on the same circuit. In that run `intervals` ran past its 45 minute time-out at tt and ss_cold, so its rows were not judged there, and the enable-low current was read while the line filters were still running down (see the README). The DNL and INL columns give the range over the 8 mismatch samples of each corner, with tt and ss_cold taken together. "Schematic" figures come from the transistor netlists of the schematics with estimated wire loads (2.5 fF on each ring phase). "Model" figures come from the timed model, whose parameters are block runs on the same schematics at that corner and sample. "Logic" figures come from the routed gate netlist of the stock OpenROAD flow. The corners are tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, high resistance and capacitance) and ff_hot (85 C, 1.98 V, low resistance and capacitance). A range is the least and greatest of 8 fixed-seed mismatch samples. Figures in bold miss their limit, and each stands in `signoff/pending` with its reason.

The logic figures come from the same run, on the routed netlist with the decoder's inputs held until `done` and the decoder's windows set from the measured advance (fine codes 0 to 3 trust the inner count, 4 to 7 take its parity from `h`).

| Parameter | Source | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|---|
| Step after trim, core as it converts (ps) | schematic, `trim` | 203.26 | 203.89 | 202.89 | 196 to 212 |
| Trim code chosen | schematic, `trim` | 9 | 19 | 17 | (budget 2 to 29) |
| Step while converting (ps) | schematic, `intervals` | not judged | not judged | 202.96 | 196 to 212 |
| Code error at five placed intervals (steps) | schematic, `intervals` | not judged | not judged | **2.078** | at most 1 |
| Code error at two freezes on the first inner wrap (steps) | schematic, `intervals` | not judged | not judged | **2.190** | at most 1 |
| Code error at 37.3 ns (steps) | schematic, `convert` | 0.66 | | | at most 1 |
| Zero-interval code (steps), earlier design (the present one reads 0, see Operation) | schematic, `zero` | 2 | 2 | 2 | 0 to 3 |
| Time error after release (ps) | schematic, `trim` | 2.59 | 1.89 | 24.33 | at most 61 (0.3 step) |
| Largest \|DNL\| (steps) | model, `model` | 0.05 to 0.34 | 0.05 to 0.34 | **0.24 to 0.43** | at most 0.35 (stretch 0.2) |
| Largest \|INL\|, endpoint fit (steps) | model, `model` | up to 0.73 | up to 0.73 | **1.02 to 1.58** | at most 1.0 |
| Codes falling as the interval grows | model, `model` | 0 | 0 | 0 | 0 |
| Single-shot sigma at 400 ns, quantization excluded, estimate from .noise (steps) | model, `model` | **0.422** | 0.213 | **0.563** | at most 0.3 (stretch 0.2) |
| Largest fine-step width error as the latches see it (steps) | schematic, `model` block runs | 0.02 to 0.18 over all 24 samples | | | at most 0.25 |
| Latch decisions against their own phase pair, wrong | schematic, `phases` | 0 | 0 | 0 | 0 |
| Model step against the transistor step (%) | model and schematic, `agree` | 0.046 | 0.038 | 0.050 | at most 3 |
| Model code against the transistor code (steps) | model and schematic, `agree` | 0 | 1 | 1 | at most 1 |
| Bias settling to 95% (ns) | schematic, `bias` | 426.0 | 449.8 | 373.3 | at most 1000 |
| Phase margin of the bias follower loop (deg) | schematic, `bias_loop` | 64.3 | 88.7 | 62.3 | at least 45 |
| Stage jitter at 400 ns, estimate from .noise (steps) | schematic, `noise` | **0.377** | 0.150 | **0.519** | at most 0.15 |
| Shared-line noise at 400 ns, filtered lines, estimate from .noise (steps) | schematic, `noise` | **0.196** | **0.154** | **0.227** | at most 0.12 |
| Power while converting (mW), earlier design (the present one draws 1.557 at tt, see Power) | schematic and logic, `power` | 0.984 | 0.812 | 1.495 | at most 1.5 at tt |
| Supply current, enable low, 200 ns after the last toggle (uA) | schematic, `standby` | 2.71 | 2.52 | **13.15** | at most 10 |
| Ring edges, enable low, pins toggling | schematic, `standby` | 0 | 0 | 0 | 0 |
| Code error of Stops 0.1 and 0.9 step into every fine code, against the ring's own count (steps) | schematic, `sweep` | 1 | 1 | 1 | at most 1 (project) |
| Bypass of the line filters after enable (ns) | schematic, `bias` | 1847 | 1921 | 1671 | at most 2000 (project) |
| Ring current from its operating point at the bypass, trim code 16 (%) | schematic, `bias` | 0.056 | 0.033 | 0.018 | at most 0.1 (project) |
| Net charge from a filtered line in the first round (fC) | schematic, `trim` | **33.5** | **13.6** | **50.1** | at most 1 (project) |

| Logic | Source | Slow corner | Fast corner | Specification |
|---|---|---|---|---|
| Routing violations | logic, `flow` | 0 | | 0 |
| Worst setup slack, 5% derate (ns) | logic, `flow` | 0.518 | 0.430 | at least 0 |
| Worst hold slack, 5% derate (ns) | logic, `flow` | 0.583 | 0.181 | at least 0 |
| Failures of the logic bench around the model (10,629 conversions at each SDF corner) | logic and model, `logic` | 0 | 0 | 0 |
| Unknown outputs after arm | logic, `reset` | 0 | | 0 |

The error against the interval is the code plus one half, less the ring's position at a zero-interval sample in the same run plus the interval over the trimmed step, so it also sees a ring that runs at another step than the trim found, or that starts late. The DNL and INL are taken over the codes above the zero-interval code. The codes from 1 to the zero-interval code are reached only by a Stop before or with the Start, and including them the model at tt gives 0.46 step of DNL and 1.22 step of INL (nominal run).

## Power

The present design draws 1.557 mW while converting at tt, against the specification's 1.5 mW: missed (`power` bench in the fresh-clone CI run of commit f81abee: ring 0.700 mW, buffers with latches and their clock 0.398 mW, inner counter 0.131 mW, bias 0.240 mW, logic 0.087 mW). The row stands in `signoff/pending`. The block table and the paragraphs below it are of the earlier design (latches on the ring nodes, the earlier stage and bias, 2.5 fF of estimated wiring on each ring phase), not of the present one.

Each block of the analog core is fed from its own 0 V sense source on the one supply in the `power` bench, during one conversion of 200 ns, and its share is its mean power from 2 ns after Start to Stop. The shares add up to the single supply within 0.01% at every corner (the bench fails beyond 1%). The logic's figure is OpenSTA's `report_power` on the routed netlist with the switching that the same run dumped from arm to `ready`. The figures come from `signoff sim signoff/tailtimer.toml power --corner CORNER`, one run a corner, on 2026-12-23.

| Block (mW, converting) | tt | ss_cold | ff_hot | Plan |
|---|---|---|---|---|
| Ring, 4 stages and 2 dummy stages | 0.292 | 0.213 | 0.473 | 0.55 |
| Phase buffers, latches and their clock drivers | 0.225 | 0.167 | 0.401 | 0.30 |
| Inner counter, `h` and `g` | 0.133 | 0.108 | 0.173 | 0.25 |
| Bias core and trim DAC | 0.245 | 0.254 | 0.332 | 0.12 |
| Front end (receivers, capture flops, replica stages, run gate) | 0.0003 | 0.0002 | 0.005 | 0.05 |
| Transistors, one supply | 0.895 | 0.741 | 1.384 | |
| Logic, routed netlist with the run's own switching | 0.089 | 0.070 | 0.112 | 0.10 |
| Total | 0.983 | 0.812 | 1.495 | 1.37 |

The specification limits the power to 1.5 mW at typical only. In the earlier design of this table the ff_hot total (1.98 V, 85 C) came within 0.005 mW of that figure. The logic's Liberty corner is tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95 in the three columns, and its switching comes from the run with the SDF of the same corner (the slow and fast SDF for ss_cold and ff_hot).

The ring is below the plan's row because that row counts the drawn core's 25 fF a node, while these runs use the schematic with 2.5 fF of estimated wiring. The bias core and DAC draw twice their row. The replica stages run only between the sample and the freeze, so the front end draws almost nothing while the ring runs.

The logic drew 0.359 mW at tt in the earlier estimate, which set activities on the ports and let OpenSTA propagate them by probability, so that the decoder followed `h` and the inner count through the whole conversion. The decoder's count inputs are now held until `done` (see Logic, Decoder), and its cells hardly switch before the code is captured. Of the 0.089 mW at tt, about 0.016 mW is the port buffer of `h`, which follows every P4 rise, about 0.014 mW the inner count's port buffers and 0.015 mW the clock tree on `q[7]`. OpenSTA annotates all 1089 pins of the netlist from the dump.

Once the conversion is over and the ring is frozen, the core draws more than while it runs: 0.780 mW at tt (0.568 mW at ss_cold, 1.220 mW at ff_hot), of which the frozen ring takes 0.533 mW against 0.292 mW while running. A converter that is enabled and waiting therefore draws about 0.8 mW at typical.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| Ring core (4 delay cells, 8 phase buffers, 8 latches, clock copy and drivers, dummies) | 10919 | drawn, `ring_core.area_um2` of `signoff/ring_core.toml` |
| Logic | 7129 (2992 of cells) | the flow's die, 84.4 um square at 35% use |
| Bias core and trim DAC | about 8200 | estimate: twice the device area of their schematics (2226 and 1899 um2), not drawn |
| Front end and inner counter | about 2100 | estimate: twice the device area, not drawn |
| Total | about 28,000 | |

The model bench does not print an area, which is listed in `signoff/pending`.

## Curves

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

The ring core (four delay cells with a dummy at each end, eight phase buffers, eight latches, the latch clock's copy of a buffer stage and its two drivers) is drawn by `layout/ring_core.tcl` in Magic, in columns of one stage with its two buffers and two latches. It measures 143 um by 76 um (10919 um2), is DRC clean in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS (`signoff run signoff/ring_core.toml`). The eight phases run as equal tracks in one channel and carry 13.75 to 14.23 fF of extracted wiring each, and every transistor figure of this datasheet's Performance table comes from a run with the extracted core. The ring core layout notes give the floorplan and the matching.

![Ring core layout](plots/ring_core.png)

## Known limitations

- In the earlier design the first switch of each stage after release took about 1.5 steps, so the ring started late by 416 ps at tt and 628 ps at ff_hot (`trim`, start delay). The loss came after the zero-interval sample, so at ff_hot every longer interval read 1.4 to 2.1 steps low against the zero-interval code plus the interval over the step, and the first codes above the zero-interval code were up to 1.45 steps wide, which set the DNL and INL at ff_hot. The present stage's start delay is in the stage notes.
- The ring's step in a conversion depends on the conversions before it, by up to 0.6% at tt, because the bias lines recover slowly from each release and freeze. The model does not carry it, which is why it reads one code below the circuit at 21.7 ns in `agree`.
- In the earlier design the noise at 400 ns was about twice the 0.3 step limit at tt and ff_hot, with the stage's flicker and the shared lines' white noise both over their budgets after three recorded attempts each (`doc/attempts/`). The present design's noise is in the noise notes.
- At ss_cold one latch of the extracted core decides against the sign of its own phase pair in the `phases` bench, because the latch clock's drawn wiring slows its edge and a slow latch at -40 C is turned over by mids that cross a few hundred ps after its clock (see the failure note "A latch turned over at ss_cold on the extracted core").
- At ss, 85 C and 1.62 V the bias misses its 1 us start-up at every trim code, up to 1.63 us at code 0, and the bypass opens with the ring current still up to 3.9% off (`bias` bench at the crossing `ss_hot_low_supply` on commit 11e164b, see the crossings notes).
- On the present design too, the step at ss, 85 C and 1.62 V stays above 212 ps at trim code 31, the trim's fastest, so no code reaches the specification's window there: 231.42 ps with typical R and C, with the analog core on transistors (`signoff sim crossings/crossings.toml trim --corner ss_hot_low_supply --samples 0` on commit 2096137). The earlier design gave 220 ps there.
- At the other crossings of the earlier design the trim did not cover every case either: at ff, 85 C and 1.98 V with high R and C code 31 is needed, and at ff, -40 C and 1.98 V the ring is not starved (see the crossings notes).
- The model sets the inner counter at the freeze with no counter delay and never leaves the last inner stage between levels, so the logic bench around it does not reach the decoder's one-behind and mixed-wrap branches. The decoder testbenches and `logic_smoke` cover them.
- After the freeze, some phase nodes rest at intermediate levels (about 0.45 V at typical) until the next arm.
