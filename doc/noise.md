# Noise estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter of the ring is an estimate built from `.noise` at one operating point. The `noise` bench (`benches/noise.py`) makes it at every corner in two parts: the delay cell's own noise, which every stage has independently, and the noise of the shared bias lines `vbn` and `vbp`, which moves all stages together. Both are given as a time error after T = 400 ns, in steps.

## Operating point

The bench first searches the trim code whose step is nearest 204 ps, on the analog core in its converting state (the same netlist levels as a conversion, latches precharged). From the settled run at that code it takes, at the rising crossings of P1 against P5 (the outputs of the first stage): the step, the differential slew S = d(v(P1) - v(P5))/dt, the crossing level and the levels of the stage's inputs P4 and P0.

The `.noise` deck then holds one delay cell at that crossing: inputs at the measured levels, both outputs held at the crossing level by bench sources, bias and DAC at the found code with their real lines, and on each output the next stage's input, one phase buffer and the ring node's wiring. The noise current that the cell pushes into the pair, i = i_p - i_n, is read through noiseless transresistances, and the DC currents through the holding sources give the charging current I = I_p + I_n at the crossing. ngspice gives every noise generator separately, so the spectrum is split by owner (the bias and DAC generators are shared, the cell and its loads are the stage) and by kind (the `1overf` generators are flicker, all others white). The split is checked against the total at every frequency.

Holding the outputs puts the load capacitance out of the `.noise` result. The loads still set the slew, which the ring run measures, and from the two we get the node capacitance C = I/S (27 to 30 fF in the runs below, of which 14.3 fF is the estimated wiring).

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

Below 1.25 MHz, |W|^2 is tau^2 to within 1e-6, so this is the stage's relative flicker current noise times T/sqrt(M), as one would expect. For example at tt (code 10, tau = 203 ps, I = 272 uA, S = 9.8 V/ns), the white part is 0.21 ps per edge and 0.045 step after 1968 edges.

## Shared lines

Every stage sees the same `vbn` and `vbp`, so the relative noise r(t) = i_shared(t)/I of the charging current adds up coherently. The time error after T is the integral of r over T, whose variance is

    integral of R(f) sin^2(pi f T) / (pi f)^2 df,

with R the power spectrum of r. For white R this is exactly R T^2 / (2T), the same as integrating R from 0 to 1/(2T) = 1.25 MHz. For 1/f noise from 1 Hz the two differ by 0.8% in rms. We therefore integrate R from 1 Hz to 1.25 MHz:

    rho = sqrt(integral from 1 Hz to 1/(2T) of R(f) df),   sigma_shared(T) = rho * T

60 ppm is 24 ps at 400 ns, 0.12 step. Because the pair current is the sum of the nfet and the pfet charging currents, rho weighs the noise of `vbn` and `vbp` by how much each moves that sum.

## Integrals

Spectra come from `.noise` at 10 points per decade from 0.1 Hz to 100 GHz. Band integrals treat the spectrum as a power law between points, which is exact for white and 1/f noise. Windowed integrals resample the spectrum at 400 points per decade so the ripples of |W|^2 are resolved. The functions and their tests are in `benches/noise.py` and `tests/test_noise.py`.

## Results

`signoff sim signoff/tailtimer.toml noise --corner C --out DIR` at commit f81abee, with the bias and DAC as described in the bias and trim DAC notes (3 x 3 arrays for the `vbp` diode and its mirror, a 6 x 6 `vbn` diode, 2/20 um units, M5 at 40/8 um), the line filter in place (573 kohm and about 50 pF on each line, the bypass open as at the operating point), and the resized stage described in the stage notes. The ring core is the schematic with 14.7 fF of wiring on each ring node, the trial extraction plus 10%, and the lines carry copies of the resized starving devices. Every figure is an estimate from `.noise`. ss_cold was not run separately and comes from the fresh-clone CI run named in the README.

| Corner | Code | Step (ps) | Edge white (ps) | Stage white | Stage flicker | Stage (step) | Shared white (ppm) | Shared flicker (ppm) | Shared (ppm) | Shared (step) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 205.4 | 0.21 | 0.045 | 0.087 | 0.098 | 24.0 | 26.4 | 35.7 | 0.069 |
| ff_hot | 13 | 203.0 | 0.21 | 0.047 | 0.099 | 0.110 | 22.8 | 25.8 | 34.4 | 0.068 |

Both shares meet their limits. The charging current at the crossing is 274 to 316 uA and the node 28 to 30 fF.

Before the two changes met, each was run on its own. The resized stage on the earlier bias (single-copy diodes, 2/16 um units, commit 21add1c, 14.3 fF) gave a stage share of 0.099, 0.083 and 0.110 step and shared lines of 63.3, 58.2 and 61.6 ppm at tt, ss_cold and ff_hot. The new bias with the earlier stage (commit a88b6ee) gave 60.7, 45.3 and 68.5 ppm. Why the two together give less shared noise than either alone was not analysed. A likely part is the starving devices' operating point: the relative current noise that a line passes on is the stage's gm/I times the line's noise voltage, and the wider starving devices may sit nearer triode at the crossing, which lowers gm/I. This was not checked.

## What sets the shared noise

With the first bias (five reference units, 1/8 um units, single-device diodes) the shared lines carried 412 ppm at tt (0.82 step; white 339, flicker 235), from a `.noise` run of the same deck at code 10. Most of the white part came from the reference branch, which ran at 6.8 uA: every device that carries the reference adds 4kT gamma (gm/I)/I of relative white noise, and the kit's `tnoimod` gives gamma near 2 for the lvt devices. The present bias runs the reference at four times the current and halves the flicker of the units and of the `vbn` diode (see the bias notes), which brings tt to 236 ppm.

A larger diode at the same current lowers only its flicker, since its gm and so its white noise stay the same. The white part cannot reach 60 ppm this way. Even without the reference, the DAC units and the diodes at the stage current give about 80 ppm of white noise over 1.25 MHz. The white part has to be filtered below the 1.25 MHz that matters. A series resistor between each diode and its line, with a large capacitor on the line, leaves only the resistor's kT/C, which the stage sees as

    rho_kTC = 0.5 * sqrt(2) * (gm/I of the starving device) * sqrt(kT/C)

The filter is now built (see the bias and trim DAC notes). Its white part is the resistors' kT/C, 41 ppm at tt, close to the formula with gm/I of about 5 for the starving devices. The flicker below the filter's corner (about 5.5 kHz) is left. At tt it splits into the DAC's diodes (M3 36 ppm, the 2 x 2 vbn diode 67 ppm, M4 20 ppm), the bias core's multiplier diode M5 (26 ppm), the twenty reference units (23 ppm together), and the DAC units and the output mirror M11/M12 (about 17 ppm each). On a copy of the tt noise deck, diodes of three (M3, M4) and two (vbn) times their W and L gave 65.5 ppm. Getting to 60 ppm at every corner needs the multiplier and the reference units larger as well, with the bias devices in strong inversion.

## What sets the stage noise

At the rising crossing of P1 against P5 the flicker of the resized cell comes from three devices: the starving nfet of the falling output (M18, 51% of the flicker power at tt, 77% at ss_cold, 38% at ff_hot) and the two nfet keepers (M10 and M22, 18% each at tt and 26% each at ff_hot). Both keepers sit on `vss` now, so the keeper of the rising output still conducts against it and the keeper of the falling output helps, and each carries its own flicker. M18 also gives 44 to 47% of the white noise, with the inverter nfet and pfet next. The pfet keepers add about 4% each to the flicker.

Two things lowered the stage's share against the old cell (0.377, 0.150 and 0.519 step at tt, ss_cold and ff_hot). The charging current at the crossing is about four times larger (272 uA at tt against 63 uA), so the same noise current moves the edge less. The nfet keepers have 6.7 times the gate area at 0.6/0.7 um, and their length makes them weak as well. A trial cell with 0.42/0.5 um nfet keepers and a 28 um starving pfet gave 0.147 step at ff_hot in the `noise` bench, the two keepers then carrying 59% of the flicker. The starving nfet is still 11.2/1.5 um, so the next step down is its area, which a wider device would put on `nsp` and `nsn`.

## Limits of the estimate

The window of one step and the crossing held at DC are the two assumptions. A window of two steps would raise the white part by the square root of 2 and the flicker by 2. The flicker integral stops at 1 Hz, and below that a slow drift looks like a change of the step, which the trim does not follow between calibrations.
