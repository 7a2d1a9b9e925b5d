# Noise estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter of the ring is an estimate built from `.noise` at one operating point. The `noise` bench (`benches/noise.py`) makes it at every corner in two parts: the delay cell's own noise, which every stage has independently, and the noise of the shared bias lines `vbn` and `vbp`, which moves all stages together. Both are given as a time error after T = 400 ns, in steps.

## Operating point

The bench first searches the trim code whose step is nearest 204 ps, on the analog core in its converting state (the same netlist levels as a conversion, latches precharged). From the settled run at that code it takes, at the rising crossings of P1 against P5 (the outputs of the first stage): the step, the differential slew S = d(v(P1) - v(P5))/dt, the crossing level and the levels of the stage's inputs P4 and P0.

The `.noise` deck then holds one delay cell at that crossing: inputs at the measured levels, both outputs held at the crossing level by bench sources, bias and DAC at the found code with their real lines, and on each output the next stage's input, one phase buffer and two latch inputs. The noise current that the cell pushes into the pair, i = i_p - i_n, is read through noiseless transresistances, and the DC currents through the holding sources give the charging current I = I_p + I_n at the crossing. ngspice gives every noise generator separately, so the spectrum is split by owner (the bias and DAC generators are shared, the cell and its loads are the stage) and by kind (the `1overf` generators are flicker, all others white). The split is checked against the total at every frequency.

Holding the outputs puts the load capacitance out of the `.noise` result. The loads still set the slew, which the ring run measures, and from the two we get the node capacitance C = I/S (8 to 9.5 fF in the runs below, which is what a phase node with its latch, buffer and wiring should have).

## Delay cell

A crossing is late when the noise current has taken charge off the node while it slewed towards the crossing. We take the charge gathered over one step before the crossing,

    q = integral of i(t) over the step tau,   |W(f)|^2 = sin^2(pi f tau) / (pi f)^2,

which leaves a noise voltage q/C on the node, and the edge moves by that voltage over the slew:

    dt = (q/C) / S = q / I.

White noise (power spectrum S_w) is independent from edge to edge:

    sigma_edge^2 = integral of S_w(f) |W(f)|^2 df / I^2      (= S_w tau / (2 I^2) for a flat S_w)
    sigma_white(T) = sigma_edge * sqrt(N),   N = T / tau

Flicker is slow against T, so it moves all the edges of one stage together. Each of the M = 4 stages makes N/M of the edges and has its own flicker:

    sigma_flicker(T) = (N / sqrt(M)) * sqrt(integral from 1 Hz to 1/(2T) of S_f(f) |W(f)|^2 df) / I

Below 1.25 MHz, |W|^2 is tau^2 to within 1e-6, so this is the stage's relative flicker current noise times T/sqrt(M), as one would expect. For example at tt (code 9, tau = 205 ps, I = 62.5 uA, S = 7.6 V/ns), the white part is 0.55 ps per edge and 0.118 step after 1949 edges.

## Shared lines

Every stage sees the same `vbn` and `vbp`, so the relative noise r(t) = i_shared(t)/I of the charging current adds up coherently. The time error after T is the integral of r over T, whose variance is

    integral of R(f) sin^2(pi f T) / (pi f)^2 df,

with R the power spectrum of r. For white R this is exactly R T^2 / (2T), the same as integrating R from 0 to 1/(2T) = 1.25 MHz. For 1/f noise from 1 Hz the two differ by 0.8% in rms. We therefore integrate R from 1 Hz to 1.25 MHz:

    rho = sqrt(integral from 1 Hz to 1/(2T) of R(f) df),   sigma_shared(T) = rho * T

60 ppm is 24 ps at 400 ns, 0.12 step. Because the pair current is the sum of the nfet and the pfet charging currents, rho weighs the noise of `vbn` and `vbp` by how much each moves that sum.

## Integrals

Spectra come from `.noise` at 10 points per decade from 0.1 Hz to 100 GHz. Band integrals treat the spectrum as a power law between points, which is exact for white and 1/f noise. Windowed integrals resample the spectrum at 400 points per decade so the ripples of |W|^2 are resolved. The functions and their tests are in `benches/noise.py` and `tests/test_noise.py`.

## Results

`signoff sim signoff/tailtimer.toml noise --corner C --out DIR` on commit a88b6ee, with the bias and DAC as described in the bias and trim DAC notes (twenty reference units, DAC units of 2/20 um, 3 x 3 arrays for the `vbp` diode and its mirror, a 6 x 6 `vbn` diode, M5 at 40/8 um) and the line filter in place (573 kohm and about 50 pF on each line, the bypass open as at the operating point). The ring core is the schematic with its estimated phase wiring. Every figure is an estimate from `.noise`.

| Corner | Code | Step (ps) | Edge white (ps) | Stage white | Stage flicker | Stage (step) | Shared white (ppm) | Shared flicker (ppm) | Shared (ppm) | Shared (step) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 205.0 | 0.56 | 0.121 | 0.364 | 0.383 | 41.8 | 44.0 | 60.7 | 0.118 |
| ss_cold | 18 | 204.9 | 0.34 | 0.073 | 0.131 | 0.150 | 29.3 | 34.6 | 45.3 | 0.089 |
| ff_hot | 16 | 206.2 | 0.73 | 0.156 | 0.498 | 0.522 | 45.4 | 51.3 | 68.5 | 0.133 |

The stage's share meets its 0.15 step only at ss_cold. The shared lines, held to 0.12 step (60 ppm at 200 ps), meet it at tt and ss_cold and are 11% over at ff_hot. With single-copy diodes, 2/16 um units and a 20/4 um M5 they carried 99.3, 78.5 and 114.9 ppm, and without the filter 236, 168 and 278 ppm, mostly white.

## What sets the shared noise

With the first bias (five reference units, 1/8 um units, single-device diodes) the shared lines carried 412 ppm at tt (0.82 step; white 339, flicker 235), from a `.noise` run of the same deck at code 10. Most of the white part came from the reference branch, which ran at 6.8 uA: every device that carries the reference adds 4kT gamma (gm/I)/I of relative white noise, and the kit's `tnoimod` gives gamma near 2 for the lvt devices. The present bias runs the reference at four times the current and halves the flicker of the units and of the `vbn` diode (see the bias notes), which brings tt to 236 ppm.

A larger diode at the same current lowers only its flicker, since its gm and so its white noise stay the same. The white part cannot reach 60 ppm this way. Even without the reference, the DAC units and the diodes at the stage current give about 80 ppm of white noise over 1.25 MHz. The white part has to be filtered below the 1.25 MHz that matters. A series resistor between each diode and its line, with a large capacitor on the line, leaves only the resistor's kT/C, which the stage sees as

    rho_kTC = 0.5 * sqrt(2) * (gm/I of the starving device) * sqrt(kT/C)

The filter is now built (see the bias and trim DAC notes). Its white part is the resistors' kT/C, about 37 ppm at tt, close to the formula with gm/I of about 5 for the starving devices, and the bias core's own white noise below the filter's corner adds the rest. The flicker below the filter's corner (about 5.5 kHz) is left. With single-copy diodes it came from the DAC's diodes (M3 36 ppm, the 2 x 2 vbn diode 67 ppm, M4 20 ppm at tt), the multiplier diode M5 (26 ppm), the reference units (23 ppm), and the DAC units and the output mirror M11/M12 (about 17 ppm each).

The diodes are now arrays of starving-device copies with as many rows as copies in a row, which divides their flicker by the row count without moving the stage current, and M5 and the units carry more area and run at a lower gm/I. At tt the flicker then splits into the 6 x 6 vbn diode (22 ppm), the reference units (19), the output mirror M11/M12 (17), the DAC units (17), M5 (16), the 3 x 3 vbp diode (11), M6 to M9 (9) and the mirror into the vbn diode (6). The remaining large terms are the output mirror, the units and M5, and each of the next steps for them (a larger mirror, unit stacks in stronger inversion, larger multiplier devices) or a larger line capacitor spoils the bias's start-up as it is built now (see the attempt records and the bias failure notes).

## What sets the stage noise

The stage's flicker is dominated by the nfet keeper of the rising output (M10, W = 0.42 um, L = 0.15 um), which at the crossing still conducts from the rising node into the starved rail, and then by the starving nfet of the falling output (M18). At tt they give 0.32 and 0.15 step of the 0.357 step of flicker. We ran copies of the delay cell in the same deck (crossing state and code of the tt run kept, so these are rough):

| Change to the delay cell | Stage white | Stage flicker | Stage (step) |
|---|---|---|---|
| as drawn | 0.118 | 0.357 | 0.376 |
| starving devices 2x W and L | 0.107 | 0.333 | 0.350 |
| starving devices 4x W and L | 0.106 | 0.330 | 0.346 |
| nfet keepers 4x W and L | 0.143 | 0.225 | 0.266 |
| nfet keepers 4x, starving 2x | 0.132 | 0.179 | 0.222 |
| nfet keepers 8x, starving 4x | 0.151 | 0.111 | 0.188 |
| all keepers larger, starving 4x | 0.142 | 0.101 | 0.174 |

No change to the starving devices alone meets 0.15 step, because the keeper stays. Larger keepers carry more crowbar current at the crossing, so the white part rises as their flicker falls.

We then ran the whole `noise` bench (trim search included, `signoff sim signoff/tailtimer.toml noise --corner tt`) on copies of the project with the delay cell changed in its netlist:

| Change to the delay cell (copy of the project) | Code | Stage white | Stage flicker | Stage (step) |
|---|---|---|---|---|
| all keepers 0.84/0.3 um | none: 225.7 ps at code 31 | | | |
| nfet keepers 1.26/0.45 um | none: 275.2 ps at code 31 | | | |
| starving 2x W, switches and inverters 1.5x W, 12 fF per phase and 15 fF per replica output | 9 | 0.073 | 0.199 | 0.212 |
| the same with nfet keepers 0.84/0.3 um | 23 | 0.055 | 0.131 | 0.143 |

Larger keepers alone slow the ring out of its trim range, since their gates load the other output. The last stage meets 0.15 step at tt, with 196 uA at the crossing against 63 uA now, but only against 12 fF of wiring per phase. The drawn core carries 23 fF (see the ring core layout document), and against that the stage cannot be trimmed within the power limit, so it is not adopted.

## Limits of the estimate

The window of one step and the crossing held at DC are the two assumptions. A window of two steps would raise the white part by the square root of 2 and the flicker by 2. The flicker integral stops at 1 Hz, and below that a slow drift looks like a change of the step, which the trim does not follow between calibrations.
