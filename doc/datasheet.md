# Tailtimer datasheet

Tailtimer converts the interval between a Start edge and a Stop edge into an 11-bit code with a 204 ps step (trimmed) and 2048 codes, about 418 ns of range. It is one channel of a SPAD time-of-flight sensor on SKY130, supplied from 1.62 to 1.98 V over -40 to 85 C.

Every figure below comes from the schematic netlists with estimated wire loads. No layout is drawn yet, so no figure is from an extracted layout, and the area is not reported yet. The figures are from `signoff run signoff/tailtimer.toml` at commit 0d11798 (2026-12-22), bench by bench as named. The corners are tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, high resistance and capacitance) and ff_hot (85 C, 1.98 V, low resistance and capacitance).

## Performance

| Parameter | Bench | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|---|
| Step after trim (ps) | `trim` | 203.7 | 204.6 | 205.0 | 196 to 212 |
| Trim code chosen | `trim` | 18 | 28 | 24 | (budget 2 to 29) |
| Time error after release (ps) | `trim` | 17.1 | 1.4 | 52.2 | at most 61 (0.3 step) |
| Start delay of the ring (ps) | `trim` | 161 | -1 | 308 | (not a row) |
| Code error at five placed intervals (steps) | `intervals` | 1 | 1 | 1 | at most 1 |
| Code error at 37.3 ns (steps) | `convert` | 0 | | | at most 1 |
| Zero-interval code (steps) | `zero` | 2 | 2 | 2 | 0 to 3 |
| Sample-to-freeze lag (steps) | `zero` | 0.66 | 0.78 | 1.06 | (plan: 0.5 to 1.5) |
| Bias settling to 95% (ns) | `bias` | 334 | 331 | 360 | at most 1000 |
| Power while converting (mW) | `power` | 0.974 | | | at most 1.5 |
| Supply current, enable low (uA) | `standby` | 0.18 | 0.10 | 3.07 | at most 10 |
| Ring edges, enable low, pins toggling | `standby` | 0 | 0 | 0 | 0 |

The linearity (DNL, INL, monotonicity) and the single-shot noise are judged on the real-number model, which is not built yet, and so are the model's agreement with the transistors, the logic bench and the logic's flow. `signoff/pending` lists each with its reason.

## Operation

The host raises `enable` and waits 1 us for the bias (it settles in under 400 ns at every corner). It sets `trim` once against its reference clock, pulses `arm` for at least 2 ns, and then sends Start and Stop. `code` is valid from `ready` until the next `arm`. With zero cell delays in the logic model, `ready` comes about 5.3 ns after Stop; the flow's timing of the real chain is later work. An overflow gives 2047. A Stop one step before Start reads 1, no higher than the zero-interval code.

With `enable` low, the bias is off, the ring and its replica stages are held in their preset states, the inner counter is held in reset, and the pin receivers ignore Start and Stop. The code and `ready` of the last conversion are kept until the next `arm`.

## Waveforms

The eight phases at release, with `run` and the latch clock (bench `convert`, typical):

![Release](plots/release.png)

The sample and the freeze after Stop, same run:

![Freeze](plots/freeze.png)

The plots are made by `doc/plots/make_plots.py` from the waveforms of the signoff run named above.

## Known limitations

- The first edge of each stage after release is slow, so the ring starts late by 161 ps at tt and 308 ps at ff_hot. This is a fixed offset of the code, and it widens the first few codes.
- At ss_cold the trim search chose code 28, one code inside the budget's end. At one supply and resistor crossing (ff, 85 C, 1.98 V, high R), on the delay cell before its last change, the trim needed code 31.
- In the placed conversions the code reads one step above the counted ring steps when the sample falls within about 10 ps before a step. The latches decide slightly later than our aperture estimate. The specification allows one step at a boundary.
- After the freeze, some phase nodes rest at intermediate levels (about 0.45 V at typical) until the next arm.
