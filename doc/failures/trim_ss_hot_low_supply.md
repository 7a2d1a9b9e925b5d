# Step above the window at ss, 85 C and 1.62 V on the present design

The `trim` bench at the crossing ss_hot_low_supply (typical R and C, bias, trim DAC and line filter on transistors; `signoff sim crossings/crossings.toml trim --corner ss_hot_low_supply --samples 0` on commit 2096137) chose code 31, the trim's fastest, and printed a step of 231.42 ps, above the 212 ps limit of the specification's step row. P0 swung from 0.01 to 1.64 V with a steady period from its first rise at 4.3 ns to the end at 40 ns, and the two lines moved by at most 0.4 mV over the run, so the ring was running and settled.

Steps read from the P0 waveforms that the search left (rises at half supply, mean of the last eight periods over eight): 243.98 ps at code 15, 236.39 at 23, 233.68 at 27, 232.50 at 29, 231.95 at 30 and 231.42 at 31, the last equal to the bench's printed figure. The upper half of the trim moves the step by only 5%, so more DAC current buys little speed at this crossing.

Cause: not analysed. The flattening at high codes points at the edge being set by something other than the starving current (headroom of the starving devices at 1.62 V, or the inverters at ss and 85 C), but no operating point was read.

Fix: not made. The miss stands in the `crossings` row of `signoff/pending` and in the datasheet's known limitations.
