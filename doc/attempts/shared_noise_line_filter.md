# Shared noise, attempt 3: a filter on each bias line

On copies of the netlists, a 640 kohm poly resistor between each diode and its line and a capacitor on the line (the reference at its first current, 2.5/20 um units, diodes at six times the W and L of the starving devices) left only the resistor's kT/C. With 50 pF on each line the `.noise` deck gave 65, 67 and 80 ppm at tt, ss_cold and ff_hot, and 68 ppm at ff_hot with 100 pF. 50 pF of MOS capacitance is about 6000 um2 a line, and with the bypass closed the lines settled in 0.8 to 1.2 us at tt, over the 1 us start-up limit. A start-up that drives the filtered lines close to their final value is not built (design failure note "Filtered bias lines that did not settle").
