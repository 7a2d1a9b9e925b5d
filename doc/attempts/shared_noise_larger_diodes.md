# Shared noise on the filtered lines, attempt 2: larger DAC diodes

On a copy of the tt noise deck of attempt 1 (the same crossing state and trim code 9), the DAC's vbp diode M3 and the mirror M4 became 3 x 3 arrays of the starving pfet (10/1.5 um) and the vbn diode a 4 x 4 array of the starving nfet (4/1.5 um), each three and two times its former W and L. The shared lines then carry 65.5 ppm at tt (0.13 step, white 36 ppm, flicker 53.5 ppm), against 99.3 ppm. The diodes still give 34 ppm of flicker, the bias core's multiplier diode M5 25 ppm and the reference units 23 ppm.

The larger arrays also raise the stage current at the same code by 8% (67.6 uA against 62.6 uA at the crossing), so the trim code and the boost copies in the line filter would move with them. The change was not taken into the design, since it was not rerun through the trim search or the start-up at the three corners.

Command: `ngspice -b noise_mod.sp` in a copy of `build/sim_noise_tt/spec/noise/tt` with the trim DAC's diodes replaced in `cells.spice`, and the generators summed from 1 Hz to 1.25 MHz with the functions of the `noise` bench (estimate from .noise, tt only).
