# Whole-circuit transient stops in the bias at ss_cold and ff_hot

In the fresh-clone CI run of f81abee the `intervals` bench stopped with ngspice's "Timestep too small": at ss_cold at 484 ns on `xdut.xcore.xbias.en_b` in its placed session, and at ff_hot at 527 ns on `xdut.xcore.xdac.u21` in its probe session. tt ran through, and so did `zero`, `standby` and `agree` at every corner.

## Cause

Not found. Both nodes belong to the bias core and trim DAC, whose devices grew in this design (diode arrays, 2/20 um units, a 40/8 um multiplier diode and a larger start-up capacitor), and both stops fall in the first microsecond, while the bias starts. The whole-circuit decks run with the default integration method, while the `bias` bench, which settles the same circuit, uses Gear.

## Fix

Not made yet. Gear integration or a tighter maximum step in the whole-circuit decks is the first thing to try, with every whole-circuit bench rerun after it. The intervals rows stand in the open items.
