# Tailtimer datasheet

Tailtimer converts the interval between a Start edge and a Stop edge into an 11-bit code with a 204 ps step (trimmed) and 2048 codes, about 418 ns of range. It is one channel of a SPAD time-of-flight sensor on SKY130, supplied from 1.62 to 1.98 V over -40 to 85 C.

Every figure below comes from the schematic netlists with estimated wire loads (2.5 fF on each ring phase), from the fresh-clone `.ci/run` of commit 0326686 on 2026-12-23, bench by bench as named. The ring core is drawn, but its extraction is not simulated in the whole converter, because with its drawn wiring the ring cannot be trimmed (see Layout). The corners are tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, high resistance and capacitance) and ff_hot (85 C, 1.98 V, low resistance and capacitance).

## Performance

| Parameter | Bench | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|---|
| Step after trim, core as it converts (ps) | `trim` | 204.7 | 204.2 | 205.6 | 196 to 212 |
| Trim code chosen | `trim` | 9 | 19 | 17 | (budget 2 to 29) |
| Step while converting (ps) | `intervals` | 204.5 | 204.1 | 205.0 | 196 to 212 |
| Time error after release (ps) | `trim` | 7.2 | 6.0 | 39.9 | at most 61 (0.3 step) |
| Start delay of the ring (ps) | `trim` | 416 | 194 | 628 | (not a row) |
| Code error at five placed intervals (steps) | `intervals` | 1 | 1 | **1.56** | at most 1 |
| Code error at two freezes on the first inner wrap (steps) | `intervals` | 0.01 | 0.23 | **1.26** | at most 1 |
| Code error at 37.3 ns (steps) | `convert` | 1 | | | at most 1 |
| Zero-interval code (steps) | `zero` | 2 | 2 | 2 | 0 to 3 |
| Sample-to-freeze lag (steps) | `zero` | 0.90 | 0.78 | 1.34 | (plan: 0.5 to 1.5) |
| Largest fine-step width error, 8 mismatch samples (steps) | `phases` | 0.12 | 0.10 | 0.12 | at most 0.25 |
| Bias settling to 95% (ns) | `bias` | 237 | 475 | 191 | at most 1000 |
| Phase margin of the bias follower loop (deg) | `bias_loop` | 64.3 | 88.7 | 62.3 | at least 45 |
| Stage jitter at 400 ns, estimate from .noise (steps) | `noise` | **0.38** | 0.15 | **0.51** | at most 0.15 |
| Shared-line noise at 400 ns, estimate from .noise (steps) | `noise` | **0.46** | **0.33** | **0.55** | at most 0.12 |
| Power while converting (mW) | `power` | 0.894 | | | at most 1.5 |
| Supply current, enable low (uA) | `standby` | 0.82 | 0.42 | 4.26 | at most 10 |
| Ring edges, enable low, pins toggling | `standby` | 0 | 0 | 0 | 0 |

Figures in bold miss their limit, and each stands in `signoff/pending` with its reason. The error against the interval is the code plus one half, less the ring's position at a zero-interval sample in the same run plus the interval over the trimmed step, so it also sees a ring that runs at another step than the trim found.

The linearity (DNL, INL, monotonicity) and the single-shot noise are judged on the real-number model, which is not built yet, and so are the model's agreement with the transistors, the logic bench and the logic's flow. `signoff/pending` lists each with its reason.

## Operation

The host raises `enable` and waits 1 us for the bias (it settles in under 500 ns at every corner). It sets `trim` once against its reference clock, pulses `arm` for at least 2 ns, and then sends Start and Stop. `code` is valid from `ready` until the next `arm`. With zero cell delays in the logic model, `ready` comes about 5.3 ns after Stop; the flow's timing of the real chain is later work. An overflow gives 2047. A Stop one step before Start reads 1 or 2 (2 at tt, 1 at ss_cold and ff_hot), no higher than the zero-interval code.

With `enable` low, the bias is off, the ring and its replica stages are held in their preset states, the inner counter is held in reset, and the pin receivers ignore Start and Stop. The code and `ready` of the last conversion are kept until the next `arm`.

## Waveforms

The eight phases at release, with `run` and the latch clock (bench `convert`, typical):

![Release](plots/release.png)

The sample and the freeze after Stop, same run:

![Freeze](plots/freeze.png)

These two plots are still from the earlier signoff run at commit 0d11798 (trim search with the latches in evaluation, before the bias change), made by `doc/plots/make_plots.py`; they were not redrawn for this revision. The layout plot below is made by `doc/plots/layout_plot.py`.

## Layout

The ring core (four delay cells with a dummy at each end, eight phase buffers, eight latches with their two clock drivers) is drawn by `layout/ring_core.tcl` in Magic, in columns of one stage with its two latches and two buffers. It measures 143 um by 52 um (7505 um2), is DRC clean in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS. The eight phases run as equal tracks in one channel, and their extracted wiring lies between 22.6 and 23.5 fF each. That is about three times the phase node's own capacitance, so the drawn ring runs at 623 ps a step at code 31 at tt, and the extracted core cannot be trimmed (`doc/failures/ring_phase_wiring.md`).

![Ring core layout](plots/ring_core.png)

## Known limitations

- The first switch of each stage after release takes about 1.5 steps, so the ring starts late by 416 ps at tt and 628 ps at ff_hot. That loss comes after the zero-interval sample, so at ff_hot every longer interval reads 1.3 to 1.6 steps low against the zero-interval code plus the interval over the step.
- The ring's step in a conversion depends on the conversions before it, by up to 0.6% at tt, because the bias lines recover slowly from each release and freeze.
- At the crossings the trim does not cover every case: at ss, 85 C and 1.62 V even code 31 gives 220 ps, at ff, 85 C and 1.98 V with high R and C code 31 is needed, and at ff, -40 C and 1.98 V the ring is not starved (`doc/crossings.md`).
- In the placed conversions the code reads one step above the counted ring steps when the sample falls within about 10 ps before a step. The latches decide slightly later than our aperture estimate. The specification allows one step at a boundary.
- After the freeze, some phase nodes rest at intermediate levels (about 0.45 V at typical) until the next arm.
