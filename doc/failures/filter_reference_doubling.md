# Doubled reference as the filter's start-up

One start-up that was tried ran the DAC at twice its current while the lines charged: ten of the twenty reference units were switched off, so `vbias` rose and every DAC unit carried twice the current, and gated copies of the vbp diode, the mirror and the vbn diode held the line voltages. The boost was accurate, but turning it off dropped `vbias` by the step of a unit's Vgs, and the bias core's start-up and the 19 pF on `vbias` took the lines 9 to 15% off before the bypass opened. It was dropped for the copies of the output stage in the filter cell, which leave the bias core alone.
