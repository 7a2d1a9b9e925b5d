# Shared noise on the filtered lines, attempt 3: bias devices with more area and less gm/I

This attempt is taken into the design. It keeps the line filter of attempt 1 (573 kohm and about 50 pF a line) and changes the devices whose flicker passes below the filter's corner.

| Device | Before | Now |
|---|---|---|
| vbp diode M3 and mirror M4 | one starving-pfet copy each | 3 x 3 arrays of copies, each row in its own n-well tied to its source |
| vbn diode | 2 x 2 array of starving-nfet copies | 6 x 6 array, common substrate |
| DAC and reference units | nfet 2/16 um | nfet 2/20 um (W/L 0.1 instead of 0.125) |
| multiplier diode M5 | 20/4 um | 40/8 um, with C1 from 32 x 32 to 48 x 48 um |
| R2 | 22 um | 21.8 um, which puts the stage current back within 1% at every code |
| boost copies in the line filter | four of each | eight of each |

An array of n rows in series with n copies in a row conducts like one copy at the same current and has its flicker divided by n, so the DAC still sets the starving devices' current. With the pfet rows in a common well the array sets the pfet current about 14% high, with one well per row about 3%. The power bench at tt (trim code 8, `signoff sim signoff/tailtimer.toml power --corner tt` on commit a88b6ee) gives 0.963 mW in all, 0.231 mW of it in the bias, the DAC and the line filter. At trim code 16 the bias bench reads 48.7 and 47.1 uA (nfet, pfet) at tt, 46.9 and 46.2 uA at ss_cold and 52.0 and 49.7 uA at ff_hot, 0.4 to 1.0% above the former figures.

## Figures

`signoff sim signoff/tailtimer.toml noise --corner C --out DIR` on commit a88b6ee (estimate from .noise):

| Corner | Code | Shared white (ppm) | Shared flicker (ppm) | Shared (ppm) | Shared (step) | Before (ppm) |
|---|---|---|---|---|---|---|
| tt | 8 | 41.8 | 44.0 | 60.7 | 0.118 | 99.3 |
| ss_cold | 18 | 29.3 | 34.6 | 45.3 | 0.089 | 78.5 |
| ff_hot | 16 | 45.4 | 51.3 | 68.5 | 0.133 | 114.9 |

The row (0.12 step) is met at tt and ss_cold and missed at ff_hot. At tt the flicker now splits into the vbn diode (22 ppm), the reference units (19), the output mirror M11/M12 (17), the DAC units (17), M5 (16), the vbp diode (11), M6 to M9 (9) and M4 (6). The white part is the filter resistors' kT/C (37 ppm) and the bias core's white noise below the filter's corner (about 17 ppm together).

## What was tried and left out

Each of these cut the estimate further on a copy of the noise deck and broke the start-up, so none is in the design. The failure notes of the bias have the details.

| Change | Shared at ff_hot (ppm) on the deck copy | Why it was left out |
|---|---|---|
| units as two 1.4/14 um devices in series (W/L 0.05) | 55.6, with 6 x 6 diodes, M5 to M9 at 80/16 um and M11/M12 at 128/8 um | `vbias` settled 2 to 4 times slower and the kick landed up to 110 mV off |
| M5 to M9 at 60/12 um, C1 at 80 x 80 um | 49.9, with the unit stacks, the DAC doubled and a MIM plate on each line | a second, low-current state at ss_cold |
| M11/M12 at 128/8 um | about 9 ppm less from the mirror | 5% settling at code 0 and ss_cold over 1 us |
| DAC output stage doubled (twice the current) | 52.8, with M5 to M9 at 60/12 um, M11/M12 at 128/8 um and a MIM plate on each line | the start at code 0 took 1.2 to 1.5 us, and 0.17 mW more |
| 82 x 82 um MIM plate over each line's MOS capacitor | 64.1 | the boost left the lines further off and the ring current up to 1% off when the bypass opened |
| the line capacitor doubled | 43.2, with most of the changes above | the boost no longer brought the lines in before the bypass phase |

The row therefore stays missed after three recorded attempts. Meeting it at ff_hot needs a start-up that does not depend on how fast `vbias` and the lines settle by themselves, for example a start-up sense on the multiplier and a boost that is exact at every trim code, so that the larger devices and capacitors above can be used.

Commands: the noise figures are from the `noise` bench as above, the start-up from `signoff sim signoff/tailtimer.toml bias --corner C`, and the trial figures from copies of the noise and bias decks of those runs with the cells' netlists changed (tt, ss_cold and ff_hot).
