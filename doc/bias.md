# Bias and trim DAC

The ring current comes from three leaf cells. `bias_core` makes a reference current and puts it on `vbias`, the gate line of the NMOS unit sinks. `trim_dac` switches those units with `trim[4:0]` and sums their current into two diodes built from copies of the ring's starving devices, so each starving device carries the DAC current. `bias_filter` sits between the diodes and the lines `vbn` and `vbp` that the ring and the replica stages take, and filters each line far below the conversion's band.

## Reference

The core is a beta multiplier: a diode device M5, four copies of it (M6 to M9) over R1, and an lvt PMOS mirror (M3, M4). On its own its current goes as 1/(mu R^2), which spreads about 2.6 to 1 over the corners with the high-sheet poly. We therefore do not use its current. A wide lvt follower M10 closes M5 into a diode and copies V(g1), the Vgs of M5, onto a second resistor R2. Its drain current V(g1)/R2 is the reference, about 26 uA at typical with R2 = 22 um of 0.35 um poly (22.9 kohm). V(g1) stays near the threshold of M5, so it rises at a slow process and in the cold, and in our corners R2 rises with it (high resistance comes with ss_cold, low with ff_hot), so the two partly cancel. An lvt mirror (M11, M12) feeds the reference into twenty unit devices on `vbias` (M18 to M22 and M51 to M65), each with its own always-on switch, so every DAC unit carries a twentieth of it. The length of R2 and the number of reference units together set the unit current and so centre the trim code.

The reference used to run at 6.8 uA into five units. Every device that carries it adds white noise in proportion to (gm/I)/I, and at that current the reference branch gave most of the shared lines' white noise, so it now runs four times higher for about 60 uW more (see the notes on the noise estimate).

The follower and M5 form a loop with two poles of similar size, at d1 and at g1, and without help it oscillates. C1 (32 x 32 um of MIM, about 2 pF, from the follower's gate to g1) makes M5 look like a plain diode at high frequency. The cell brings the loop out at d1: pin `d1` is the drain of M5 and M3, pin `d1f` the gate of M10 and the top of C1. The level above ties the two pins together, and the `bias_loop` bench ties them through a probe instead.

## Start-up and power-down

Every self-biased loop here has a zero-current state. The start-up watches `vbias` with M24 (four unit widths of W/L) against a weak pull-up M23. While `vbias` is low, two inverters raise `kick`, which pulls `pg` low to start the multiplier and pulls `pr` low so that M12 charges the unit gates on `vbias` (about 19 pF) quickly. Once M24 outpulls M23, `kick` falls and the loop settles by itself. The inverters give a clean threshold, and the kick devices see a full-rail gate, so no kick current is left once the bias runs.

`trim_dac` has its own kick for the same reason: M7 senses `vbn` against the weak M6, and while `vbn` is low M12 pulls `vbp` down so the mirror M4 charges `vbn` quickly. M7 is sized to let go even at code 0.

With `enable` low, `pg`, `pr` and `vbp` are pulled to `vdd`, and `d1`, `vbias`, `sx`, `kx` and `vbn` to `vss`. Nothing then conducts but leakage.

## Trim DAC

Each unit is a sink (nfet W = 2 um, L = 16 um) on `vbias` under a drain-side switch. Units 0 to 19 are switched by `enable`, and the binary groups of 1, 2, 4, 8 and 16 units by `trim0` to `trim4`, every unit a separate instance. The sum is drawn from the PMOS diode M3 on `vbp`, and M4 mirrors it into the NMOS diode on `vbn`. M3 and M4 are single copies of the starving pfet in `delay_cell` (pfet_01v8_lvt 10/1.5 um). The `vbn` diode is a 2 x 2 array of copies of the starving nfet (nfet_01v8_lvt 4/1.5 um): two stacks of two devices, M5 over M16 and M17 over M18. It has twice the W and L of one starving nfet at the same current and so half its flicker. A single device of the same size would not do, because the lvt current density depends on L, and a 16/6 um diode set the ring's nfet current 15% low. The lvt devices leave `vbp` at 0.53 V at ss_cold and code 16, so the unit sinks stay in saturation. Two 25 x 25 um MIM plates sit on each line, `vbp` to `vdd` and `vbn` to `vss`.

## Line filter

Each line reaches its diode through R1 or R2 (575 um of 0.35 um high-sheet poly, 573 kohm at tt, 613 at ss_cold, 522 at ff_hot) and carries sixteen lvt gates of 21 x 20 um as its capacitor (50.1 pF on `vbn` and 49.1 pF on `vbp` at tt, read by the `trim` bench). The time constant is about 29 us, so a line cannot move within a conversion, and what the resistor leaves is its kT/C, about 41 ppm of relative stage current at tt for both lines together. The white noise of the diodes, the DAC and the reference is gone from the band. Their flicker below the filter's corner (about 5.5 kHz) is not, and it now sets most of the shared noise (see below).

At enable the lines have to go from the rails to within 0.1% of their operating point, which for these devices is about 0.2 mV, before the filter is let in. The DAC's diodes alone would take microseconds: they charge 50 pF at the DAC current and then settle with C/gm of about 240 ns. The cell therefore runs three phases, timed from enable.

| Phase | Time after enable (tt) | Lines driven by | Bypass |
|---|---|---|---|
| boost | 0 to about 0.5 us | four copies of the DAC's output stage, gated from the DAC's own diodes | open |
| bypass | to about 1.85 us | the DAC's diodes through lvt transmission gates | closed |
| filtered | after that | the resistors only | open |

The vbn boost is four copies of the mirror M4 (gate on the DAC's `vbp` diode) into four copies of the 2 x 2 vbn diode. The vbp boost is four copies of the vbp diode M3 fed by four copies of the vbn diode as sinks, gated from the DAC's `vbn` diode. They reach each line through a T switch of 16 um lvt gates whose middle node is held at the diode once the boost ends, so nothing leaks onto the filtered line. The boost sinks see `vbp` on their drains where their reference sees `vbn`, which puts the vbp boost 2.5 to 3% off at ss_cold and ff_hot. The boost is therefore short, and the bypass phase that follows is long enough for the DAC's diodes to pull both lines to 0.1% at every corner.

The two timers are copies of a DAC unit (2/16 um on `vbias`) that discharge nfet gate capacitors of 7.5 x 7.5 um (boost) and 17.2 x 17.2 um (bypass) from `vdd`. Each drives an inverter with a 4/0.5 um pfet and a 0.42/4 um nfet, which trips about 0.95 V below the supply at every corner, so the times follow the unit current and the gate oxide and spread by about 15% over the corners. With `enable` low both capacitors are reset to `vdd` and the bypass is closed, so the lines follow the DAC to the rails. At the DC operating point with `enable` high both timers have run down and the filter is in, which is the state every whole-circuit bench starts from.

The second timer's sink leaves saturation once its capacitor is nearly empty and dips `vbias` by about 0.3 mV. That happens after the bypass has opened, and the filter holds the lines through it.

## Ports

| Cell | Port | Dir | Function |
|---|---|---|---|
| `bias_core` | `enable` | in | high runs the bias |
| | `vbias` | out | gate line of the unit sinks |
| | `d1`, `d1f` | | the follower loop, cut at the gate of M10, tied together by the level above |
| `trim_dac` | `enable` | in | high runs the DAC, low puts `vbn` at `vss` and `vbp` at `vdd` |
| | `trim0` to `trim4` | in | trim code, `trim0` the LSB |
| | `vbias` | in | from `bias_core` |
| | `vbn`, `vbp` | out | the diodes, into `bias_filter` |
| `bias_filter` | `enable` | in | high starts the timers, low resets them and closes the bypass |
| | `vbias` | in | from `bias_core`, for the timer currents |
| | `vbn_diode`, `vbp_diode` | in | the DAC's diodes |
| | `vbn`, `vbp` | out | filtered gate lines of the ring's starving devices and the replica stages |

## Benches

`bias` raises `enable` with a 100 ps edge through 50 ohm and two inverters, at trim code 16, with twelve starving-device gates on each filtered line (8 ring, 4 replica cells). On each line one of them has its drain held at mid-supply, and its current is the ring stage current. The reference for that current is the operating point with `enable` high, not a late sample of the transient, because a line that freezes off its value when the bypass opens would otherwise look settled. The transient uses Gear integration (see the failure note on trapezoidal ringing). The bench prints:

| Figure | Meaning |
|---|---|
| `settle_ns` | last time, after enable, that either current is more than 5% from its operating point (the specification's start-up row) |
| `settle_fine_ns` | the same for 0.1% |
| `bypass_ns` | the bypass's last opening, after enable |
| `bypass_error_pct` | the worse current's largest distance from its operating point from the opening to 300 ns after |
| `vbn_track_uv`, `vbp_track_uv` | each line against its diode 10 ns before the opening |
| `vbn_diode_error_uv`, `vbp_diode_error_uv` | each diode against its operating point at the same time |
| `vbn_line_error_uv`, `vbp_line_error_uv` | each line against its operating point 50 ns after the opening |

A bias that never starts, or that ends more than 1% off, reports the whole 2.95 us window, and a bypass that never closes and opens again reports the window and 100%.

`bias_loop` measures the follower loop with a Tian probe at the cut: a 0 V source `vprobe` from `d1` to `d1f` and a current source into `d1f`, both zero at DC, so the operating point is the closed loop's. One ac run injects a voltage and gives tv = -v(d1)/v(d1f), a second injects a current and gives ti from the current through `vprobe`, and the return ratio is T = (tv ti - 1)/(tv + ti + 2). `phase_margin_deg` is 180 degrees plus the phase of T where |T| falls through 1, and is printed only when T is positive and above 1 at 1 kHz. The deck then steps the settled supply by 100 mV, at 4.5 us when both of the filter's timers have run down, and reports the overshoot and the ripple left 600 ns later of the current that a starving-device copy on the vbn diode carries. The filtered line would hide any ringing.

`bias_noise` gives the noise on the filtered `vbn` from 1 Hz to 1.25 MHz as starving-nfet current (through the gm of a copy of that device), and checks that a lone R2-type resistor and a lone filter resistor each give 4kTR at 10 Hz (against 300 K, so the ratio follows the square root of the corner's temperature). ngspice is known to lose the noise of some kit poly resistors, and the filter's share of the noise estimate rests on this one. The full noise estimate, both lines and the delay cell, is the `noise` bench.

## Results

Schematic, `signoff sim signoff/tailtimer.toml BENCH --corner C --out build/sim_BENCH_C`, at trim code 16, with the line filter.

| Corner | settle 5% (ns) | settle 0.1% (ns) | bypass (ns) | error from the opening to 300 ns after (%) | vbn / vbp against their diodes, 10 ns ahead (uV) | diodes against the operating point (uV) | vbn / vbp against the operating point, 50 ns after (uV) |
|---|---|---|---|---|---|---|---|
| tt | 426 | 1542 | 1847 | 0.056 | -7 / 3 | -78 / 26 | -114 / -4 |
| ss_cold | 450 | 1275 | 1921 | 0.033 | 11 / 0 | 13 / -10 | -6 / -62 |
| ff_hot | 373 | 1237 | 1671 | 0.018 | 10 / 8 | 52 / -18 | 30 / 11 |

The times are from enable. The lines reach 5% during the boost and 0.1% in the bypass phase. Just before the bypass opens they track their diodes within 11 uV, so what is left is the diodes' own distance from the operating point (the bias core's tail) and the charge of the bypass gates, which moves each line by about 30 uV. The gate edge also kicks the DAC's diode nodes by about 200 uV, and they recover within about 40 ns, after the lines have been let go.

| Corner | nfet / pfet current (uA) | vbias (V) | vbn (V) | vbp (V) | supply (uA) | power (mW) | enable low (nA) |
|---|---|---|---|---|---|---|---|
| tt | 48.4 / 46.9 | 0.838 | 0.842 | 0.838 | 154 | 0.277 | 1.3 |
| ss_cold | 46.4 / 46.0 | 0.863 | 0.848 | 0.534 | 149 | 0.242 | 0.2 |
| ff_hot | 51.6 / 49.4 | 0.821 | 0.842 | 1.127 | 165 | 0.327 | 202 |

With `enable` low the filter's lvt switches and boost copies leak about 0.2 uA at ff_hot, against 25 nA before the filter. The whole-circuit `standby` bench at tt reads 2.71 uA with `enable` low (0.42 uA before the filter), no ring edge, and the inner counter held in reset. The bias bench's enable-low current from the operating point is 1.3 nA at tt, which points to the 100 pF of the two lines still running to the rails through the DAC's pull-ups in the bench's window. That was not separated further.

| Corner | phase margin (deg) | unity gain (MHz) | loop gain at 1 kHz (dB) | overshoot after the step (%) | ripple 600 ns later (%) |
|---|---|---|---|---|---|
| tt | 64.3 | 14.3 | 40.1 | 0.62 | 0.0050 |
| ss_cold | 88.7 | 8.8 | 32.2 | 1.02 | 0.0078 |
| ff_hot | 62.3 | 16.0 | 40.9 | 0.54 | 0.0071 |

The loop gain has a dominant pole near 40 kHz, crosses 0 dB at 14 MHz at tt, and levels out at -18 dB above 300 MHz, where C1 and the gate of M5 form a plain divider. The overshoot is now read at the DAC's diode, which the line's 50 pF no longer loads once the bypass is open.

`bias_noise` gives 138, 142 and 133 ppm on the filtered nfet half at tt, ss_cold and ff_hot (237, 234 and 236 before the filter), mostly flicker below the filter's corner. Both resistor checks give 1.00, 0.88 and 1.09, and the filter resistor reads 573, 613 and 522 kohm.

The `trim` bench reads the line capacitance with an ac current into each line (50.1 and 49.1 pF at tt, 50.8 and 50.0 at ss_cold, 50.3 and 50.0 at ff_hot) and the net charge that the ring takes from each line by the end of its first round. That is 12.3 fC from `vbn` and -33.5 fC from `vbp` at tt (the running ring gives charge to `vbp`), 2.9 and -13.6 fC at ss_cold, and 19.7 and -50.1 fC at ff_hot, against 1 fC. It is the gate charge of the starving devices between the frozen and the running ring, so the delay cell sets it and the filter only keeps it on the line for the conversion.

Copies of the `bias` deck at other trim codes show that the 0.1% at the opening holds only near code 16:

| Corner | code 0: settle (ns) / bypass (ns) / error (%) | code 31: settle (ns) / bypass (ns) / error (%) |
|---|---|---|
| tt | 496 / 1863 / 0.39 | 366 / 1833 / 0.016 |
| ss_cold | 486 / 1935 / 0.032 | 506 / 1908 / 0.11 |
| ff_hot | 424 / 1690 / 0.43 | 317 / 1658 / 0.10 |

Code 9 at tt, the code that the trim search picks there, gives 0.135%. The vbp boost's copies see a drain voltage that differs from their reference by vbp - vbn, which grows at low codes (0.21 V at tt and code 0), and at low current the DAC's diodes settle the lines with a time constant of up to 560 ns, so the bypass phase is too short. The specification's 5% start-up holds at every code (under 510 ns). The supply crossings were not rerun after the filter.

## Open items

- The filtered lines carry 99, 79 and 115 ppm at tt, ss_cold and ff_hot (the `noise` bench), against 60 ppm. The white part is the resistors' kT/C (28 to 44 ppm), and the rest is the flicker of the DAC's diodes, the multiplier diode M5 and the reference units below the filter's corner. Larger diode arrays gave 65.5 ppm at tt on a copy of the noise deck (see the attempt records of the shared noise row). The multiplier and the reference units need area as well, and the bias devices need to run in strong inversion.
- The ring current is within 0.1% of its operating point when the bypass opens only near trim code 16 (see above). A boost whose vbp copies carry the DAC's own unit current, or a longer bypass phase with a faster bias core, would close it.
- The net release charge is 14 to 50 fC on `vbp` against 1 fC a line, which the delay cell sets.
- The `vbn` diode array leaves the ring's nfet and pfet currents within 3% at tt and 4% at ff_hot, where the single-device diodes had them within 0.5%.
