# Bias and trim DAC

The ring current comes from two leaf cells. `bias_core` makes a reference current and puts it on `vbias`, the gate line of the NMOS unit sinks. `trim_dac` switches those units with `trim[4:0]` and sums their current into two diodes that are exact copies of the ring's starving devices, so each starving device carries the DAC current.

## Reference

The core is a beta multiplier: a diode device M5, four copies of it (M6 to M9) over R1, and an lvt PMOS mirror (M3, M4). On its own its current goes as 1/(mu R^2), which spreads about 2.6 to 1 over the corners with the high-sheet poly. We therefore do not use its current. A wide lvt follower M10 closes M5 into a diode and copies V(g1), the Vgs of M5, onto a second resistor R2. Its drain current V(g1)/R2 is the reference (about 7 uA at typical). V(g1) stays near the threshold of M5, so it rises at a slow process and in the cold, and in our corners R2 rises with it (high resistance comes with ss_cold, low with ff_hot), so the two partly cancel. An lvt mirror (M11, M12) feeds the reference into five unit devices on `vbias`, each with its own always-on switch, so every DAC unit carries a fifth of it.

The follower and M5 form a loop with two poles of similar size, at d1 and at g1, and without help it oscillates. C1 (about 1 pF of MIM from d1 to g1) makes M5 look like a plain diode at high frequency. A loop break at the gate of M5 on a copy of the netlist gave 50 to 53 degrees of phase margin at 12 to 15 MHz at tt, ss_cold, ff_hot and both supply crossings. The beta multiplier's own positive-feedback loop stays closed during that measurement.

## Start-up and power-down

Every self-biased loop here has a zero-current state. The start-up watches `vbias` with M24 (four unit widths) against a weak pull-up M23. While `vbias` is low, two inverters raise `kick`, which pulls `pg` low to start the multiplier and pulls `pr` low so that M12 charges the 4 pF of unit gates on `vbias` quickly. Once M24 outpulls M23, `kick` falls and the loop settles by itself. The inverters give a clean threshold, and the kick devices see a full-rail gate, so no kick current is left once the bias runs.

`trim_dac` has its own kick for the same reason: M7 senses `vbn` against the weak M6, and while `vbn` is low M12 pulls `vbp` down so the mirror M4 charges `vbn` quickly. M7 is sized to let go even at code 0, and did so in every corner we ran.

With `enable` low, `pg`, `pr` and `vbp` are pulled to `vdd`, and `d1`, `vbias`, `sx`, `kx` and `vbn` to `vss`. Nothing then conducts but leakage (0.26 nA at tt, 20 nA at ff_hot).

## Trim DAC

Each unit is a sink (nfet W = 1 um, L = 8 um) on `vbias` under a drain-side switch. Units 0 to 19 are switched by `enable`, and the binary groups of 1, 2, 4, 8 and 16 units by `trim0` to `trim4`, every unit a separate instance. The sum is drawn from the PMOS diode M3 on `vbp`, and M4 mirrors it into the NMOS diode M5 on `vbn`. M3, M4 and M5 must keep the W and L of the starving devices in `delay_cell` (pfet 10/1.5 um, nfet 4/1.5 um). Two 25 x 25 um MIM plates sit on each line, `vbp` to `vdd` and `vbn` to `vss`.

## Ports

| Cell | Port | Dir | Function |
|---|---|---|---|
| `bias_core` | `enable` | in | high runs the bias |
| | `vbias` | out | gate line of the unit sinks |
| `trim_dac` | `enable` | in | high runs the DAC, low puts `vbn` at `vss` and `vbp` at `vdd` |
| | `trim0` to `trim4` | in | trim code, `trim0` the LSB |
| | `vbias` | in | from `bias_core` |
| | `vbn`, `vbp` | out | gate lines of the ring's starving devices |

## Benches

`bias` raises `enable` with a 100 ps edge through 50 ohm and two inverters, at trim code 16, with twelve starving-device gates on each line (8 ring, 4 replica cells). On each line one of them has its drain held at mid-supply, and its current is the ring stage current, and `settle_ns` is the later of the two times (NMOS and PMOS copy) after which it stays within 5% of its final value. A bias that never starts, or that still moves at the end of the run, reports the whole 2.5 us window, which fails the specification's 1 us.

`bias_loop` steps the settled supply by 100 mV and reports the overshoot and the ripple left 600 ns later. `bias_noise` integrates the stage current noise from 1 Hz to 1.25 MHz, read from an nfet with the starving W/L at ten times the area so that its own noise drops out, and checks that a lone R2-type resistor gives 4kTR at low frequency.

## Results

Schematic, trim code 16 unless stated.

| Corner | settle (ns) | stage current (uA) | vbias (V) | vbn (V) | vbp (V) | supply (uA) |
|---|---|---|---|---|---|---|
| tt | 337 | 51.5 | 0.883 | 0.968 | 0.298 | 127 |
| ss_cold | 260 | 36.6 | 0.909 | 0.923 | 0.122 | 95 |
| ff_hot | 365 | 56.4 | 0.863 | 0.977 | 0.518 | 141 |
| ss, -40 C, 1.98 V | 298 | 53.7 | 0.911 | 0.985 | 0.406 | 130 |
| ff, 85 C, 1.62 V | 292 | 45.0 | 0.860 | 0.924 | 0.214 | 117 |
| ss, -40 C, 1.62 V, low R | 203 | 40.2 | 0.960 | 0.937 | 0.104 | 109 |
| ff, 85 C, 1.98 V, high R | 425 | 41.4 | 0.804 | 0.904 | 0.600 | 104 |

| Corner | code 0 (uA) | code 1 (uA) | code 31 (uA) |
|---|---|---|---|
| tt | 29.7 | 31.1 | 67.1 |
| ss_cold | 25.6 | 26.5 | 42.5 |
| ff_hot | 31.8 | 33.3 | 78.5 |

The step from code 0 to 1 is 4.9% at tt and ff_hot and 3.6% at ss_cold. Every run at codes 0 and 31, including both supply crossings, settled within 375 ns. After the supply step the current overshoots by 5.3% (tt), 2.1% (ss_cold) and 5.6% (ff_hot) and leaves less than 0.003% of ripple. At tt the shared part of the stage current noise is 374 ppm rms, with 14.5 pA/rtHz at 1 MHz and 54 pA/rtHz at 10 kHz, and the resistor check reads 1.00 of 4kTR.

## Open items

- At 1.62 V the copy of the starving pfet needs about 1.5 V of Vsg, which leaves `vbp` at 0.09 to 0.12 V at ss_cold. The unit sinks leave saturation there, so the current at code 31 is only 1.66 times the code-0 current instead of 2.55, and a 100 mV supply step moves it by 25%. An lvt starving pfet would give back about 0.5 V.
- Bias and DAC draw 0.23 mW at tt and code 16, against 0.18 mW in the power budget. Most of it (about 103 uA) is the two diode branches, which carry the ring's own starving current.
- The shared noise is well above what the noise budget allows for shared devices. A per-device breakdown at tt puts 72% of the noise power at 1 kHz and 38% at 300 kHz in the `vbn` diode, which is only as large as one starving nfet (6 um^2), then 24% at 300 kHz in the output mirror M11 and M12 and 20% in the `vbias` diode. More starving-device copies in parallel in each diode, with the DAC current scaled up to keep the stage current, is the direct way to lower it, at the cost of DAC current that is already over budget. The model has to take this figure, weighted by how strongly the step follows the current.
- The needed trim code depends on the delay cell, and is found by the `trim` bench.
