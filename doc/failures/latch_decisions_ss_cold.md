# A latch turned over at ss_cold on the extracted core

On the extracted core the `phases` bench at ss_cold found one latch whose decision disagrees with the sign of its own phase pair (`signoff sim signoff/tailtimer.toml phases --corner ss_cold` on commit da0f950, trim code 17). On the schematic with estimated wiring no latch was wrong at any corner.

## Cause

The latch clocks `clk_a` and `clk_b` carried 36 and 39 fF of drawn wiring, which the schematic did not have, and each `clkinv_4` drove that and four latch clocks. The clock edge took about 350 ps from 10 to 90% at ss_cold. In a probe of the same run, latch 0 met its mids 1.6 V apart at its clock edge, but at -40 C its outputs had separated by only 0.05 V 200 ps later, and its mids crossed 258 ps after the clock edge and turned it over. The bench judges each latch against its pair over 200 ps around the read instant that its latch bench gives, here 143.6 ps before the clock's half-supply point. Pair 0 crossed 22 ps before that point, 21 ps after the end of the window, so latch 0 was judged against the sign before the crossing. The latch bench drives the buffers with linear ramps, and there the mids crossed 235 ps after the phases against 280 to 290 ps in the ring, so the read instant that it gives is also early for the ring.

## Attempts

1. The `vss` track that lay between the two clock tracks was taken out (the dummy latches now take their clock from their own rail) and the clock tracks were cut to the span of the latches: 29.6 and 29.3 fF. The bench still found one wrong latch at ss_cold (fine-step width error 0.122 step).
2. `clkinv_8` drivers behind a copy of the buffer's first stage at twice its width: no wrong latch at ss_cold and the flips came about 150 ps earlier, but the zero-interval offset at ss_cold fell to -1 step (`zero` bench, four-step code 3), which breaks the specification's 0 to 3 steps.
3. `clkinv_8` drivers behind the copy at the buffer's own width: the zero-interval offset was 0 at ss_cold, but the latch bench found every flip beyond the end of its 400 ps search range, so the `phases` bench gave no value.

## State

The core kept the clock of attempt 1. The latch change that the failure note on the fine-code widths at ss_cold describes (low-Vt latch nfets, mirrored latch tracks, a 1.68 um first-stage pfet in the buffers, so the mids cross at about 0.96 V) makes the latches decide within a few hundred ps at ss_cold, and the `phases` bench then finds no wrong latch there (`signoff sim signoff/tailtimer.toml phases --corner ss_cold` on commit c1c383a, trim code 22, 6 latches judged). The row `latch_decisions` is no longer an open item.
