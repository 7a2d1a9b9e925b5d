# Timer sinks that kick vbias

Each timer of the line filter is a copy of a DAC unit (2/16 um) on `vbias` that discharges a gate capacitor. When the capacitor is nearly empty the sink leaves saturation, its gate charge changes, and `vbias` dips by about 0.3 mV (0.15% of the ring current) for a few hundred nanoseconds. The second timer does this well after the bypass has opened, so the filter holds the lines through it, but the `bias_loop` bench stepped the supply at 1.5 us, right in the middle of it, and read a ripple of 0.06% instead of 0.005%. The bench now steps the supply at 4.5 us, once both timers have run down. A sink of 0.42/16 um kicked less but spread the timer by 27% over the corners, against 8% for the unit copy.
