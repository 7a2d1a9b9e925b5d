# Power over its limit with the resized stage

The `power` bench at tt gave 1.557 mW against 1.5 mW in the fresh-clone CI run of f81abee: ring 0.700 mW, buffers with latches and their clock 0.398 mW, inner counter 0.131 mW, bias 0.240 mW, logic 0.087 mW.

## Cause

The resized stage carries about 4.5 times the old current at the crossing to drive the trial wiring, which doubled the ring's share (0.292 mW before). The buffers' first stages now drive 9.3 fF of wiring and two latch inputs each, and the latch clock has two clkinv_4, which raised that share from 0.225 mW. A run on the stage's branch with 14.3 fF of ring wiring gave 1.490 mW, so the 0.4 fF per node added by the trial figure was enough to cross the limit.

## Fix

Not made yet. The review's power row (R30) asks for minimum second stages with a third stage on P0 and P4 only, which is the first saving to try. The row stands in the open items.
