# Zero-interval sample before the release at ss_cold

On the extracted core the `intervals` bench at ss_cold stops with "the sample comes before the release" (fresh-clone CI run of 0e7cc1c). The rows `ring_step`, `code_error` and `wrap_error` get no value there.

## Cause

With Start and Stop driven together, the latches read the ring before the run gate releases it, so the ring's position at the zero-interval sample is not defined, and the bench refuses it. The zero bench at ss_cold reads an offset of 0 steps, with a four-step Stop at code 4 where the ring had made 3 steps, so the read falls just short of the release. On the schematic core the same bench stopped earlier at ss_cold, with a time step too small, so this case was never reached there. The early read comes from the Stop path through the replica stages and the latch clock against the Start path through the run gate, and on the extracted core the ring also starts 3.31 ps ahead of its settled line at ss_cold.

## Fix

None yet. The zero-interval offset stays within the specification's 0 to 3 steps, at its lower edge. A later read, for example one more gate of delay in the sample path, would move the offset to the middle of its window and let the bench measure ss_cold, but it moves the sample-to-freeze lag too and was not tried. The rows stand in the open items.

## A later find: the aperture search is pinned at its bracket

In the fresh-clone run of 50876bf the aperture that every whole-circuit bench measures (`conversion.aperture_control`, a bisection of the pair's crossing time over 0.9 to 1.5 ns, read against the latch clock's half-supply crossing) came out as -47.8, -280.3 and -37.1 ps at tt, ss_cold and ff_hot. The latch clock of that deck crossed at 1.548 ns at tt and 1.780 ns at ss_cold (`ap_clock` in the sweep bench's log), so at both corners the search ended within 0.3 ps of its upper end, 1.5 ns: the flip lies at or past the end of the bracket, and the search cannot see it. The latch clock came later in that deck once the clock copy's first-stage pfet was widened to 1.68 um. The model's latch deck, which bisects over the clock edge plus and minus 0.7 ns, gave flips of -19 to -24 ps against the clock at ss_cold in the same run.

At ss_cold the benches therefore take the latches' read as about 260 ps (1.3 steps) earlier than it is. That is the "sample before the release" above, and in the same run the `sweep` bench at ss_cold read every code 1 or 2 above the ring's own count at that early instant (code error 2, against 1 at tt and ff_hot), while `zero` read an offset of 1 step. At tt the pinned value lies within a few ps of the model deck's flips, by chance.

Not mended yet: the bracket should follow the latch clock (for example the clock edge plus and minus 0.7 ns, as in the model's latch deck), the run should last as long as the latch needs at ss_cold, and a result within one resolution of either end should fail the bench. It was found after the last CI run of this session, and every whole-circuit bench would need a rerun after it, so the rows of `intervals` at ss_cold stay open with this cause.
