# Bias and trim DAC

The ring current comes from two leaf cells. `bias_core` makes a reference current and puts it on `vbias`, the gate line of the NMOS unit sinks. `trim_dac` switches those units with `trim[4:0]` and sums their current into two diodes that are exact copies of the ring's starving devices, so each starving device carries the DAC current.

## Reference

The core is a beta multiplier: a diode device M5, four copies of it (M6 to M9) over R1, and an lvt PMOS mirror (M3, M4). On its own its current goes as 1/(mu R^2), which spreads about 2.6 to 1 over the corners with the high-sheet poly. We therefore do not use its current. A wide lvt follower M10 closes M5 into a diode and copies V(g1), the Vgs of M5, onto a second resistor R2. Its drain current V(g1)/R2 is the reference (about 6.8 uA at typical with R2 = 88 um of 0.35 um poly). V(g1) stays near the threshold of M5, so it rises at a slow process and in the cold, and in our corners R2 rises with it (high resistance comes with ss_cold, low with ff_hot), so the two partly cancel. The length of R2 centres the trim code: with 88 um the `trim` bench picks codes 9, 17 and 18 at tt, ss_cold and ff_hot. An lvt mirror (M11, M12) feeds the reference into five unit devices on `vbias`, each with its own always-on switch, so every DAC unit carries a fifth of it.

The follower and M5 form a loop with two poles of similar size, at d1 and at g1, and without help it oscillates. C1 (about 1 pF of MIM from d1 to g1) makes M5 look like a plain diode at high frequency. A loop break at the gate of M5 on a copy of the netlist gave 50 to 53 degrees of phase margin at 12 to 15 MHz at tt, ss_cold, ff_hot and both supply crossings, with R2 = 79 um. It has not been repeated with 88 um. The beta multiplier's own positive-feedback loop stays closed during that measurement.

## Start-up and power-down

Every self-biased loop here has a zero-current state. The start-up watches `vbias` with M24 (four unit widths) against a weak pull-up M23. While `vbias` is low, two inverters raise `kick`, which pulls `pg` low to start the multiplier and pulls `pr` low so that M12 charges the 4 pF of unit gates on `vbias` quickly. Once M24 outpulls M23, `kick` falls and the loop settles by itself. The inverters give a clean threshold, and the kick devices see a full-rail gate, so no kick current is left once the bias runs.

`trim_dac` has its own kick for the same reason: M7 senses `vbn` against the weak M6, and while `vbn` is low M12 pulls `vbp` down so the mirror M4 charges `vbn` quickly. M7 is sized to let go even at code 0, and did so in every corner we ran.

With `enable` low, `pg`, `pr` and `vbp` are pulled to `vdd`, and `d1`, `vbias`, `sx`, `kx` and `vbn` to `vss`. Nothing then conducts but leakage (0.28 nA at tt, 25 nA at ff_hot).

## Trim DAC

Each unit is a sink (nfet W = 1 um, L = 8 um) on `vbias` under a drain-side switch. Units 0 to 19 are switched by `enable`, and the binary groups of 1, 2, 4, 8 and 16 units by `trim0` to `trim4`, every unit a separate instance. The sum is drawn from the PMOS diode M3 on `vbp`, and M4 mirrors it into the NMOS diode M5 on `vbn`. M3, M4 and M5 must keep the device type, W and L of the starving devices in `delay_cell` (pfet_01v8_lvt 10/1.5 um, nfet_01v8_lvt 4/1.5 um). The lvt devices leave `vbp` at 0.53 V at ss_cold and code 16, so the unit sinks stay in saturation. Two 25 x 25 um MIM plates sit on each line, `vbp` to `vdd` and `vbn` to `vss`.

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

Schematic, with the lvt starving devices and R2 = 88 um. The `bias` bench runs at trim code 16, and the code 0 and 31 rows come from copies of it with the trim pins changed.

| Corner | Code | settle (ns) | stage current (uA) | vbias (V) | vbn (V) | vbp (V) | supply (uA) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 334 | 49.1 | 0.864 | 0.845 | 0.829 | 120 | 0.216 |
| ss_cold | 16 | 331 | 47.2 | 0.893 | 0.851 | 0.528 | 114 | 0.185 |
| ff_hot | 16 | 360 | 52.7 | 0.843 | 0.847 | 1.113 | 130 | 0.258 |
| ss_cold | 0 | 345 | 26.6 | | | 0.626 | 72 | |
| ss_cold | 31 | 329 | 66.2 | | | 0.457 | 153 | |
| ff_hot | 0 | 383 | 30.0 | | | 1.252 | 85 | |

At ss_cold code 31 gives 2.49 times the code-0 current, close to the ideal 51/20. With `enable` low the supply current is 0.28 nA at tt, 0.15 nA at ss_cold and 25 nA at ff_hot, with `vbn` at `vss` and `vbp` at `vdd`.

The supply crossings, `bias_loop` and `bias_noise` were not rerun after the change to lvt diodes and the new R2. Their last results belong to the earlier design (normal-Vt diodes, R2 = 79 um): every crossing settled within 425 ns, the current overshot by 2.1 to 5.6% after a 100 mV supply step, and the shared stage current noise at tt was 374 ppm rms.

## Open items

- At the tt code (9) the bias and DAC draw about 0.18 mW, scaled from the code-16 run by the diode currents rather than simulated. Most of it is the two diode branches, which carry the ring's own starving current.
- The shared noise was already well above what the noise budget allows for shared devices, and `bias_noise` has not been run with the lvt diodes. The `vbn` diode is only as large as one starving nfet, so more starving-device copies in parallel in each diode, with the DAC current scaled up to keep the stage current, is the direct way to lower it. The model has to take this figure, weighted by how strongly the step follows the current.
- The needed trim code depends on the delay cell, and is found by the `trim` bench.
