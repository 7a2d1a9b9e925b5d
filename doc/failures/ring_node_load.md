# Old stage against the buffered ring node

With the latches moved behind the phase buffers, a ring node carries its stage's output, the next stage's input, one buffer input and `ring_wire` (14.3 fF). The stage sized for the earlier 2.5 fF estimate could not reach the step on that node: the `trim` bench stopped at code 31 with 353.65 ps at tt and 400.53 ps at ff_hot (`signoff sim signoff/tailtimer.toml trim --corner C` at commit 409c6c9).

## Cause

The node is about three times the one the stage was sized for, and the starving devices (10/1.5 and 4/1.5 um) could not carry the current that the step then needs. From code 15 to 31 the step moved only from 470.9 to 353.6 ps at tt.

## Fix

The cell was resized against the 14.3 fF node (see the delay cell notes): starving pfet 56/1.5 um, starving nfet 11.2/1.5 um, a 12 um pfet switch and wider inverters. The same bench now finds codes 10, 25 and 12 at tt, ss_cold and ff_hot (commit 21add1c).
