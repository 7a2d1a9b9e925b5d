# Zero-interval sample before the release at ss_cold

On the extracted core the `intervals` bench at ss_cold stops with "the sample comes before the release" (fresh-clone CI run of 0e7cc1c). The rows `ring_step`, `code_error` and `wrap_error` get no value there.

## Cause

With Start and Stop driven together, the latches read the ring before the run gate releases it, so the ring's position at the zero-interval sample is not defined, and the bench refuses it. The zero bench at ss_cold reads an offset of 0 steps, with a four-step Stop at code 4 where the ring had made 3 steps, so the read falls just short of the release. On the schematic core the same bench stopped earlier at ss_cold, with a time step too small, so this case was never reached there. The early read comes from the Stop path through the replica stages and the latch clock against the Start path through the run gate, and on the extracted core the ring also starts 3.31 ps ahead of its settled line at ss_cold.

## Fix

None yet. The zero-interval offset stays within the specification's 0 to 3 steps, at its lower edge. A later read, for example one more gate of delay in the sample path, would move the offset to the middle of its window and let the bench measure ss_cold, but it moves the sample-to-freeze lag too and was not tried. The rows stand in the open items.
