# Shared bias noise far over its budget

The first noise estimate put 412 ppm of relative current noise on the shared lines at tt (1 Hz to 1.25 MHz, white 339 ppm, flicker 235 ppm), which is 0.82 step at 400 ns against the 0.12 step that the lines may take. The flicker came mostly from the vbn diode and the five reference units. The white part came from the reference branch at 6.8 uA: the output mirror M11/M12 in weak inversion, the reference units, R2 and the multiplier's diode, each adding 4kT gamma (gm/I)/I.

Scaling a diode's W and L at the same current lowers its flicker only, because gm and so the white noise stay the same. The bias now runs the reference at four times the current into twenty units, the units are 2/16 um and the vbn diode is a 2 x 2 array of starving-nfet copies. The `noise` bench then gives 236, 168 and 278 ppm at tt, ss_cold and ff_hot (0.46, 0.33 and 0.55 step). The row is still missed. Reaching 60 ppm needs the white noise filtered below 1.25 MHz, with about 50 to 100 pF on each line behind a series resistor and a start-up that drives those lines close to their final value. That filter is now built (the line filter in the bias and trim DAC notes), and it leaves 99, 79 and 115 ppm at tt, ss_cold and ff_hot, mostly the flicker of the DAC's diodes and the bias core below its corner.
