# Fine-step widths at ss_cold in mismatch samples

In the fresh-clone CI run of f81abee the model bench gave fine-step width errors of up to 0.81 step (sample 5) and a DNL of up to 0.90 step (sample 8) at ss_cold, in 5 and 6 of 8 samples, against 0.25 and 0.35. The nominal ss_cold run gave 0.001 step (`phases`), and tt and ff_hot stay within 0.19 and 0.22 in every sample.

## Cause

Not found. The miss comes only with mismatch and only at ss_cold. Two parts changed there in this design: the latches now read the phases through the buffers' minimum first stages, whose delay mismatch enters each fine width directly, and the resized stage's starving pfet sits in triode at ss_cold, where the step moves only about 1 ps per code. A block run of one sample with and without buffer mismatch would separate the two.

## Fix

Not made yet. The rows stand in the open items.
