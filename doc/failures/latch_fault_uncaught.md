# Swapped-latch fault no longer caught

The planted fault `latch_inputs_swapped` was not caught in the fresh-clone CI run of f81abee. On the patched copy the `phases` bench stopped with "a latch flip time sits at the end of the search range", so the row `latch_decisions` gave no value instead of going from pass to fail.

## Cause

The latch bench bisects each latch's flip time assuming that its output follows its own phase pair. A latch with its inputs swapped decides the other way at every crossing time, so its search runs to the end of the range, and the bench stops before it counts decisions in the ring run. Before, the latch bench drove latches of its own, so a swap in the ring core reached only the ring-run check, which caught it. The bench now drives the ring core itself as a sampler, so the swapped latch enters its flip search.

## Fix

Not made yet. The latch bench must report a latch whose flip search does not close as a wrong decision rather than stop. The fault stands in the open items.
