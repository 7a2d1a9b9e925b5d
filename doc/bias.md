# Bias and trim DAC

The ring current comes from three leaf cells. `bias_core` makes a reference current and puts it on `vbias`, the gate line of the NMOS unit sinks. `trim_dac` switches those units with `trim[4:0]` and sums their current into two diodes built from copies of the ring's starving devices, so each starving device carries the DAC current. `bias_filter` sits between the diodes and the lines `vbn` and `vbp` that the ring and the replica stages take, and filters each line far below the conversion's band.

## Reference

The core is a beta multiplier: a diode device M5, four devices of its W/L (M6 to M9) over R1, and an lvt PMOS mirror (M3, M4). On its own its current goes as 1/(mu R^2), which spreads about 2.6 to 1 over the corners with the high-sheet poly. We therefore do not use its current. A wide lvt follower M10 closes M5 into a diode and copies V(g1), the Vgs of M5, onto a second resistor R2. Its drain current V(g1)/R2 is the reference, about 26 uA at typical with R2 = 21.8 um of 0.35 um poly (22.7 kohm). V(g1) stays near the threshold of M5, so it rises at a slow process and in the cold, and in our corners R2 rises with it (high resistance comes with ss_cold, low with ff_hot), so the two partly cancel. An lvt mirror (M11, M12) feeds the reference into twenty unit devices on `vbias` (M18 to M22 and M51 to M65), each with its own always-on switch, so every DAC unit carries a twentieth of it. Every unit is an nfet of 2/20 um. The length of R2 and the number of reference units together set the unit current and so centre the trim code.

The reference used to run at 6.8 uA into five units. Every device that carries it adds white noise in proportion to (gm/I)/I, and at that current the reference branch gave most of the shared lines' white noise, so it now runs four times higher for about 60 uW more (see the notes on the noise estimate).

M5 sets V(g1) and so the reference, and its flicker goes into the reference one to one, so it is drawn at 40/8 um, four times the area of each of M6 to M9 at the same W/L. Larger multiplier devices and a larger output mirror cut the noise further but spoil the start-up (see the failure notes on the multiplier's low state and on the output mirror).

The follower and M5 form a loop with two poles of similar size, at d1 and at g1, and without help it oscillates. C1 (48 x 48 um of MIM, about 4.6 pF, from the follower's gate to g1) makes M5 look like a plain diode at high frequency. The cell brings the loop out at d1: pin `d1` is the drain of M5 and M3, pin `d1f` the gate of M10 and the top of C1. The level above ties the two pins together, and the `bias_loop` bench ties them through a probe instead.

## Start-up and power-down

Every self-biased loop here has a zero-current state. The start-up watches `vbias` with M24 (W/L = 0.5, five unit widths) against a weak pull-up M23. While `vbias` is low, two inverters raise `kick`, which pulls `pg` low to start the multiplier and pulls `pr` low so that M12 charges the unit gates on `vbias` (about 24 pF) quickly. Once M24 outpulls M23, `kick` falls and the loop settles by itself. The inverters give a clean threshold, and the kick devices see a full-rail gate, so no kick current is left once the bias runs.

`trim_dac` has its own kick for the same reason: M7 senses `vbn` against the weak M6, and while `vbn` is low M12 pulls `vbp` down so the mirror charges `vbn` quickly. M7 is sized to let go even at code 0.

With `enable` low, `pg`, `pr` and `vbp` are pulled to `vdd`, and `d1`, `vbias`, `sx`, `kx` and `vbn` to `vss`. Nothing then conducts but leakage.

## Trim DAC

Each unit is a sink (nfet W = 2 um, L = 20 um) on `vbias` under a drain-side switch. At W/L = 0.1 the unit runs further into strong inversion than it did at 2/16 um, which lowers its relative flicker, and it stays in saturation with `vbp` at 0.47 V (ss_cold, code 31). Units 0 to 19 are switched by `enable`, and the binary groups of 1, 2, 4, 8 and 16 units by `trim0` to `trim4`, every unit a separate instance. The sum is drawn from the PMOS diode on `vbp`, and a PMOS mirror of the same build copies it into the NMOS diode on `vbn`. Every device in these three is an exact copy of a starving device of the ring stage (pfet_01v8_lvt 10/1.5 um and nfet_01v8_lvt 4/1.5 um), so each starving device carries the DAC current.

| Part | Build |
|---|---|
| `vbp` diode | 3 x 3 array of starving-pfet copies (three rows in series, three copies in a row) |
| mirror into the `vbn` diode | the same 3 x 3 array, gates on `vbp` |
| `vbn` diode | 6 x 6 array of starving-nfet copies |

An array with as many rows as copies in a row conducts like one copy at the same current, and its flicker is divided by the row count. A change of the stage's starving devices has to be followed here and in the line filter's boost copies. A single device of the array's total W and L would not do, because the lvt current density depends on L (a 16/6 um diode once set the ring's nfet current 15% low). Each row of a pfet array sits in its own n-well tied to the row's source. With the rows in one well the upper rows see body effect, and the array sets the pfet current about 14% high, against 3% now. The nfet rows share the substrate, which leaves the array about 6% weaker than one copy (the former 2 x 2 array was about 3% weaker), and the smaller R2 takes most of that out. At trim codes 0, 16 and 31 the stage currents read 0.3 to 1.0% above those of the former diodes at every corner. Two 25 x 25 um MIM plates sit on each line, `vbp` to `vdd` and `vbn` to `vss`.

## Line filter

Each line reaches its diode through R1 or R2 (575 um of 0.35 um high-sheet poly, 573 kohm at tt, 613 at ss_cold, 522 at ff_hot) and carries sixteen lvt gates of 21 x 20 um as its capacitor (50.1 pF on `vbn` and 49.1 pF on `vbp` at tt, read by the `trim` bench). The time constant is about 29 us, so a line cannot move within a conversion, and what the resistor leaves is its kT/C, about 41 ppm of relative stage current at tt for both lines together. The white noise of the diodes, the DAC and the reference is gone from the band. Their flicker below the filter's corner (about 5.5 kHz) is not, and it now sets most of the shared noise (see below).

At enable the lines have to go from the rails to within 0.1% of their operating point, which for these devices is about 0.2 mV, before the filter is let in. The DAC's diodes alone would take microseconds: they charge 50 pF at the DAC current and then settle with C/gm of about 240 ns. The cell therefore runs three phases, timed from enable.

| Phase | Time after enable (tt) | Lines driven by | Bypass |
|---|---|---|---|
| boost | 0 to about 0.5 us | eight copies each of a starving pfet and of a 2 x 2 array of starving nfets, gated from the DAC's own diodes | open |
| bypass | to about 1.85 us | the DAC's diodes through lvt transmission gates | closed |
| filtered | after that | the resistors only | open |

The vbn boost is eight copies of one starving pfet (gate on the DAC's `vbp` diode) into eight 2 x 2 arrays of starving nfets. The vbp boost is eight copies of the starving pfet as diodes, sunk by eight 2 x 2 arrays gated from the DAC's `vbn` diode. These are not exact copies of the DAC's arrays and land about 3% off them. Exact copies of the arrays load the DAC's diode nodes with several picofarads and slowed the start (see the failure note on boost copies of the diode arrays). They reach each line through a T switch of 16 um lvt gates whose middle node is held at the diode once the boost ends, so nothing leaks onto the filtered line. The boost sinks see `vbp` on their drains where their reference sees `vbn`, which puts the vbp boost 2.5 to 3% off at ss_cold and ff_hot. The boost is therefore short, and the DAC's diodes pull both lines in during the bypass phase. At low trim codes they carry little current and settle the lines with C/gm of up to about 560 ns, which is too slow for 0.1% by the time the bypass opens (see the results).

The two timers are copies of a DAC unit (2/20 um on `vbias`) that discharge nfet gate capacitors of 7.5 x 7.5 um (boost) and 16.6 x 16.6 um (bypass) from `vdd`. Each drives an inverter with a 4/0.5 um pfet and a 0.42/4 um nfet, which trips about 0.95 V below the supply at every corner, so the times follow the unit current and the gate oxide and spread by about 15% over the corners. With `enable` low both capacitors are reset to `vdd` and the bypass is closed, so the lines follow the DAC to the rails. At the DC operating point with `enable` high both timers have run down and the filter is in, which is the state every whole-circuit bench starts from.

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

`bias` raises `enable` with a 100 ps edge through 50 ohm and two inverters, with twelve starving-device gates on each filtered line (8 ring, 4 replica cells), at trim codes 0, 31 and 16 in turn. Code 0 carries the least current, so its lines settle slowest, and the two lines sit furthest apart at the ends of the range, so codes 0 and 31 bracket the worst case of the bypass. On each line one of them has its drain held at mid-supply, and its current is the ring stage current. The reference for that current is the operating point with `enable` high, not a late sample of the transient, because a line that freezes off its value when the bypass opens would otherwise look settled. The transient uses Gear integration, set again after every `reset` (see the failure notes on trapezoidal ringing and on the lost integration method). The bench prints each figure below for every code with the suffix `_code0`, `_code31` or `_code16`, and without a suffix the worst of the three for the timing figures. The static figures (currents, voltages, power) are at code 16.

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

Schematic, with the line filter. The `bias` rows are `signoff sim signoff/tailtimer.toml bias --corner C --out DIR` on commit 11e164b, with the twelve gates on each line drawn as the resized starving devices (11.2/1.5 and 56/1.5 um). The `bias_loop` and `bias_noise` rows further down are from commit a88b6ee, whose decks still loaded the lines with the earlier starving devices (4/1.5 and 10/1.5 um). The times are from enable.

| Corner | Code | settle 5% (ns) | settle 0.1% (ns) | bypass (ns) | error from the opening to 300 ns after (%) | vbn / vbp against their diodes, 10 ns ahead (uV) | diodes against the operating point (uV) | vbn / vbp against the operating point, 50 ns after (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 566 | window | 1881 | 0.604 | -39 / 48 | -861 / 395 | -930 / 424 |
| tt | 16 | 498 | window | 1859 | 0.137 | -20 / 10 | -237 / 88 | -281 / 67 |
| tt | 31 | 429 | 1308 | 1838 | 0.028 | -6 / 2 | -45 / 14 | -68 / -24 |
| ss_cold | 0 | 568 | window | 1947 | 0.134 | 43 / -5 | 156 / -58 | 161 / -105 |
| ss_cold | 16 | 568 | 1854 | 1927 | 0.079 | 67 / -4 | 88 / -50 | 124 / -99 |
| ss_cold | 31 | 537 | window | 1909 | 0.162 | 188 / -6 | 160 / -68 | 318 / -121 |
| ff_hot | 0 | 504 | window | 1707 | 0.555 | -23 / 66 | -935 / 405 | -994 / 504 |
| ff_hot | 16 | 426 | 1461 | 1683 | 0.070 | -1 / 15 | -142 / 46 | -170 / 78 |
| ff_hot | 31 | 363 | 1640 | 1663 | 0.093 | 23 / -2 | 253 / -94 | 255 / -91 |

"Window" means the current is still more than 0.1% off at the end of the 2.95 us window, which is where a line that the bypass let go early stays. The specification's 5% start-up holds at every code (at most 568 ns), and the bypass opens before 2 us at every corner. The 0.1% at the opening is missed at code 0 at tt and ff_hot, at codes 0 and 31 at ss_cold and at code 16 at tt. The boost lands about 3% off the DAC's arrays, and the DAC's diodes then settle the lines with C/gm of up to about 560 ns at low codes, which the bypass phase of about 1.3 us does not cover. With the earlier line loads the same bench gave 0.478, 0.171 and 0.426% at tt, ss_cold and ff_hot, worst of the three codes, and settled to 5% within 560 ns (commit a88b6ee). On the previous bias (single-copy diodes, 2/16 um units) it gave 0.391, 0.110 and 0.444% (commit b00d87f).

| Corner | nfet / pfet stage current, code 16 (uA) | vbias (V) | vbn (V) | vbp (V) | supply (uA) | power (mW) | enable low (nA) |
|---|---|---|---|---|---|---|---|
| tt | 143.2 / 264.7 | 0.869 | 0.844 | 0.837 | 148 | 0.267 | 1.4 |
| ss_cold | 143.7 / 261.5 | 0.890 | 0.850 | 0.533 | 144 | 0.234 | 0.2 |
| ff_hot | 148.6 / 277.5 | 0.857 | 0.844 | 1.125 | 159 | 0.315 | 223 |

The stage currents are those of one resized starving device on each line. At tt they are 82.8 / 148.2 uA at code 0 and 197.4 / 373.0 uA at code 31. The whole-circuit `power` bench at tt (trim code 8, `signoff sim signoff/tailtimer.toml power --corner tt` on commit a88b6ee, the earlier stage) gives 0.963 mW in all, 0.231 mW of it in the bias, the DAC and the line filter. With `enable` low the filter's lvt switches and boost copies leak about 0.2 uA at ff_hot. The bias bench's enable-low current from the operating point is 1.4 nA at tt, which points to the lines still running to the rails through the DAC's pull-ups in the bench's window.

| Corner | phase margin (deg) | unity gain (MHz) | loop gain at 1 kHz (dB) | overshoot after the step (%) | ripple 600 ns later (%) |
|---|---|---|---|---|---|
| tt | 67.6 | 5.7 | 39.8 | 0.42 | 0.020 |
| ss_cold | 90.1 | 3.5 | 34.6 | 0.94 | 0.044 |
| ff_hot | 63.3 | 6.8 | 41.0 | 0.38 | 0.024 |

The larger C1 halves the loop's unity-gain frequency. After the supply step the current recovers without ringing, and the ripple figure 600 ns later is the tail of that recovery.

`bias_noise` gives 69.9, 73.2 and 66.7 ppm on the filtered nfet half at tt, ss_cold and ff_hot (138, 142 and 133 on the previous bias), mostly flicker below the filter's corner. Both resistor checks give 1.00, 0.88 and 1.09, and the filter resistor reads 573, 613 and 522 kohm.

The `trim` bench was not rerun on this bias. On the previous one it read the line capacitance at 50.1 and 49.1 pF at tt (50.8 and 50.0 at ss_cold, 50.3 and 50.0 at ff_hot) and the net charge that the ring takes from each line by the end of its first round at 12.3 fC from `vbn` and -33.5 fC from `vbp` at tt, 2.9 and -13.6 fC at ss_cold, and 19.7 and -50.1 fC at ff_hot, against 1 fC. That charge is the gate charge of the starving devices between the frozen and the running ring, so the delay cell sets it.

## Open items

- The filtered lines carry 60.7, 45.3 and 68.5 ppm at tt, ss_cold and ff_hot (the `noise` bench), against 60 ppm, so the row is met at tt and ss_cold in steps and missed at ff_hot after three recorded attempts (see the attempt records of the shared noise row). The larger multiplier devices, output mirror, unit stacks and line capacitors that would close it each spoil the start-up, whose kick watches `vbias` only and whose boost is not exact at every code.
- The ring current is not within 0.1% of its operating point when the bypass opens at every trim code and corner (up to 0.60%, see above). A boost that is exact at every code, for example one whose vbp sinks are copies of the DAC's units and whose vbn copies follow the DAC's arrays without loading its diode nodes, would let the boost run until the bypass opens.
- The net release charge is 14 to 50 fC on `vbp` against 1 fC a line, which the delay cell sets.
- The nfet and pfet starving currents differ by 3% at tt and 4% at ff_hot, as with the former 2 x 2 diode.
