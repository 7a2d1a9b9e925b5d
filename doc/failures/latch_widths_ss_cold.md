# Fine-code widths at ss_cold: latches that decided late and lopsided

In the fresh-clone CI run of 0e7cc1c the model bench gave an INL of 1.24 and 1.09 step at ss_cold in mismatch samples 1 and 3, a DNL of 0.52 to 0.98 step, and no value in three samples, where a latch of the model's latch run had not decided by the end of that run. tt and ff_hot met both rows.

The `latch_sweep` bench (row `latch_widths`) shows the same on transistors: the converting core at ss_cold, the Stop swept over one ring period in 50 ps steps with three bisections at every code change, the fine code decoded from `lp & ~ln` as the decoder does. On 71f27b4 it gave width errors of 1.004 and 1.144 step in samples 1 and 2, with code 6 missing in both, and 38 and 60 latch outputs still between 30 and 70% of the supply 3 ns after the Stop (`signoff sim signoff/tailtimer.toml latch_sweep --corner ss_cold --samples 2`).

## Cause

Three things, read off the sweep's outputs and a probe of the same core at nominal ss_cold:

1. The mids of a pair crossed at about 0.59 V, at the threshold of the latch's input pair at ss, -40 C. Neither x node discharged until the rising mid had climbed well past the crossing, so the decision was a race between the falling mid early and the rising mid late, and each latch's mismatch moved it by up to about 0.6 step.
2. With both inputs low the outputs fell together to about 1 V and stalled, where the normal-Vt regenerating devices barely conduct: a latch near its boundary sat half-decided for over 1.5 ns.
3. The drawn latch was lopsided. Its clock coupled 1.20 fF into `outn` and 0.74 fF into `outp` (the clock track lay next to `outn`), and its tail 0.96 and 0.61 fF into `xn` and `xp`. Every latch leaned towards `outp` low by 80 to 150 ps of Stop time, so latch k and latch k+4, which read the same pair, flipped that far apart on the same crossing.

## Attempts

Each attempt was drawn, DRC and LVS clean, and run with `signoff sim signoff/tailtimer.toml latch_sweep --corner ss_cold --samples 2`. Mismatch draws follow the netlist's device order, so sample numbers do not carry over between layouts.

| Attempt | Change | Width error, samples 1 and 2 (step) |
|---|---|---|
| before (71f27b4) | | 1.004, 1.144 |
| 1 | low-Vt input pair, regenerating nfets and hold devices; lane and n-band tracks mirrored as far as the gate contacts allow (an empty track between inputs and outputs and another below the clock, the tail on both sides of `xn` and `xp`) | 0.480, 0.631 |
| 2 (5111ae9) | attempt 1, and the buffers' first-stage pfet (and the clock copy's) 1.68 um instead of 0.84: the mids cross at about 0.96 V | 0.385, 0.163 |
| 3 | attempt 2, and the first stage (and the copy) at 0.84 um nfet and 2.52 um pfet, to halve the buffers' own mismatch | not finished: the ring then needs trim code 31, the last, for 206.1 ps at ss_cold (`zero` bench's search), so the attempt was dropped |

After attempt 1 the extraction still couples the clock 1.03 fF into `outn` and 0.81 fF into `outp`: the clock's gates on the p side are contacted at the top of the lane, so its track cannot run between the outputs. After attempt 2 latch k and latch k+4 flip within about 20 ps of each other, and the remaining width errors follow the crossing of each mid pair, that is the buffers' first stages and the ring.

Runs on edited copies of the extracted netlist of 71f27b4 (seeds 1 and 2, trim code 18, not drawn) pointed the way: the low-Vt latch nfets alone gave 0.324 and 0.785, with normal-Vt pfets in the clock drivers as well 0.386 and 0.635, with every coupling capacitor of a latch averaged with its mirror image 0.198 and 0.405, and with the first-stage pfet doubled as well 0.141 (seed 2).

Attempt 3 also took the zero-interval offset to 0 at every corner (trim codes 13, 31 and 15 at tt, ss_cold and ff_hot), against 1 with attempt 2 (codes 9, 22 and 12), both with `signoff sim signoff/tailtimer.toml zero --corner tt,ss_cold,ff_hot`.

## State

The design keeps attempt 2. A further cut in the buffers' mismatch needs a first stage that loads the phases no more than today's, for example a wider nfet with the pfet kept at 1.68 um, at the price of a lower crossing, which was not tried. The open items give the figures of the last CI run.
