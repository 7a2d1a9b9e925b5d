# Bias misses its start-up at ss, 85 C, 1.62 V

The `bias` bench at the crossing `ss_hot_low_supply` (`signoff sim crossings/crossings.toml bias --corner ss_hot_low_supply --samples 0`, typical R and C, commit 11e164b) misses the specification's 1 us start-up at every trim code. The ring stage current last leaves 5% of its operating point 1627, 1277 and 1079 ns after enable at codes 0, 16 and 31. The bypass opens 1.75 to 1.80 us after enable with the current still 3.9, 2.1 and 1.3% off, and the 29 us filter then holds that error. The bench prints its whole 2950 ns window, because the current ends more than 1% off. The times were read from its transient (see the crossings notes).

## Cause

In the transient the boost ends 0.62 to 0.66 us after enable with the worse current still 9.7 to 14.9% off (codes 31 to 0). At tt, ss_cold and ff_hot it ends within 4.4% (the same deck at those corners, each run once by hand with one added `wrdata` line and without the bench's `.spiceinit`, which moved the printed bypass error by up to 0.02 percentage points). The DAC's diodes then pull the 50 pF lines the rest of the way at their own C/gm, which is too slow to reach 5% by 1 us. Why the boost copies land so far off at this crossing was not analysed. Their drain voltages and the low supply are the first suspects.

## Fix

Not made. A boost that follows the DAC's diodes exactly at every code (an open item of the bias notes) would let the boost run until the bypass opens. The miss stands in the `crossings` open item.
