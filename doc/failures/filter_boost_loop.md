# Boost chains that fed each other

The first start-up boost for the filtered lines put four copies of the DAC's output stage on each line: copies of the mirror and the vbn diode on `vbn`, and copies of the vbp diode on `vbp` with copies of the vbn diode as their sinks. The gates of the copies were taken from the lines themselves, with the bypass closed. The vbp sink then follows `vbn` and the vbn mirror follows `vbp`, which closes a positive loop of gain k/(k+1), 0.8 for four copies. The only anchor left was the DAC's own diode, so the lines settled with C/gm of that diode (about 240 ns at tt) as if there were no boost, and the bias bench still read 3% at 1.75 us.

The copies now take their gates from the DAC's diodes, and the bypass stays open while they drive the lines, so nothing loops back. The lines reach 1% within about 500 ns of enable at every corner.
