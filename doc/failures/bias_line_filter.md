# Filtered bias lines that did not settle

An RC filter on each line (640 kohm of poly from the diode, 50 pF of MOS capacitance on the line, the resistor bypassed by a transmission gate until a timer opens it) cut the lines' white noise to the resistor's kT/C, about 45 ppm at tt. With the existing kick, the 50 pF lines took 0.8 to 1.2 us to reach 95% of their current at tt with the bypass held closed. With the timer opening the bypass at about 400 ns, the lines froze at an overshoot, and the stage current sat at 61 uA at 2.5 us against 44 uA in the same circuit with the bypass held closed, while the `bias` bench, which takes its final value at 2.5 us, read it as settled after 312 ns.

A filter of this kind needs a start-up that brings the lines within about 1% before the bypass opens, and a settling check against the DC operating point rather than the value at 2.5 us. The line filter as built (see the bias and trim DAC notes) boosts the lines from copies of the DAC's output stage, keeps the bypass closed for over a microsecond afterwards, and the `bias` bench judges the current against the operating point with enable high.
