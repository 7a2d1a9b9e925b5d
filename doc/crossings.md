# Crossings

The shortest bench of each block was run once at the crossings of the supply, temperature and passive ranges, outside CI, with `make crossings` (`crossings/run.sh`, configuration `crossings/crossings.toml`, no mismatch samples). The design was that of commit 2bb025c, with the ring core simulated from its schematic and 2.5 fF of estimated wiring on each phase. `phases` still took its latch offsets from a static input difference then, which is the method that failed at ss_cold_low_rc below and was replaced afterwards by ring-like edges. `long_wait` was run at ff_hot after its node names were corrected.

| Crossing | Process, temperature, supply, R and C | trim: step (ps), code, release error (ps) | bias: settling (ns) | bias_loop: phase margin (deg) | zero: offset (steps) | phases: fine DNL (steps) |
|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss, -40 C, 1.98 V | 203.9, 3, 11.2 | 174 | 61.6 | 3 | 0.001 |
| ff_hot_low_supply | ff, 85 C, 1.62 V | 203.8, 20, 21.6 | failed | 66.7 | 2 | 0.000 |
| ss_hot_low_supply | ss, 85 C, 1.62 V | **220.3, 31**, 11.6 | failed | 67.8 | 1 | 0.073 |
| ff_cold_high_supply | ff, -40 C, 1.98 V | **failed** | 264 | 60.9 | 2 (code 1) | 0.014 |
| ff_hot_high_rc | ff, 85 C, 1.98 V, high R and C | 205.9, **31**, 36.5 | 421 | 70.2 | 2 | 0.000 |
| ss_cold_low_rc | ss, -40 C, 1.62 V, low R and C | 203.9, 9, 25.5 | failed | 124.8 | 2 | **failed** |
| sf | sf, 27 C, 1.8 V | 204.5, 16, 15.9 | 210 | 65.8 | 2 | 0.001 |
| fs | fs, 27 C, 1.8 V | 204.9, 9, 49.4 | 246 | 63.0 | 2 | 0.001 |

The 100 us wait between arm and Start (bench `long_wait`, ff_hot, 10 ns print step) ended with 18 P0 rises and 19 P4 rises after release, and the inner counter read 2 with `h` = 1 and `g` = 1, so no count was lost (`count_errors = 0`).

## Misses

- **Trim range.** At ss_hot_low_supply even code 31 gives 220.3 ps, outside 196 to 212 ps. At ff_hot_high_rc code 31 is needed, outside the budget of 2 to 29. At ff_cold_high_supply the step hardly moves with the code (177 ps at code 1, 177 ps at code 15, 166 ps at code 3), so the ring is not starved there, and the bench stopped because the step from ngspice and the step from the waveform disagreed (177 and 164 ps). The ring's stage current and its DAC span do not cover the crossings, and the cells need the same resize that the drawn wiring needs (see the open items).
- **Bias settling bench.** At three crossings the `bias` deck's measure of the last upward crossing of the settling band found nothing, so the bench gave no figure. The deck assumed that the current enters the band from above, which it does not at these crossings. The deck now takes the last time the current lies outside the band on either side. Rerun alone after that change (`signoff sim crossings/crossings.toml bias --corner C --samples 0`, at commit 144e129 with the steering pair of the delay cell at L = 0.35 um), it gives 381 ns at ss_hot_low_supply, 320 ns at ff_hot_low_supply and 271 ns at ss_cold_low_rc, and 236.7 and 475.3 ns at tt and ss_cold as before. The other benches were not rerun at the crossings after the steering pair's change.
- **Latch offset by static difference.** At ss_cold_low_rc the offset search ended at its range for every latch. A run of the same latch deck by hand showed that at ss, -40 C and 1.62 V the latch does not regenerate from a 0.7 V common mode: after 1 ns both outputs sat near 0.8 V, and after 7 ns it decided the same way whatever the input difference. `phases` now drives the latches with ring-like edges instead.
- **Bias start-up at ss, 85 C, 1.62 V on the present bias.** The `bias` bench alone at ss_hot_low_supply on commit 11e164b (`signoff sim crossings/crossings.toml bias --corner ss_hot_low_supply --samples 0`, typical R and C) misses the 1 us start-up at every trim code. The stage current last leaves 5% of its operating point 1627, 1277 and 1079 ns after enable at codes 0, 16 and 31, and the bypass opens 1.75 to 1.80 us after enable with the current still 3.9, 2.1 and 1.3% off, which the filter's 29 us then holds for tens of microseconds. The bench itself prints its 2950 ns window at every code, because the current ends more than 1% off. The three times were read from the transient of a copy of the same deck with one added `wrdata` line, run with the bench's own `.spiceinit`, which gave the bench's printed figures to the last digit. The 381 ns above were of an earlier bias.

These misses are kept as the open item `crossings` in `signoff/pending`.
