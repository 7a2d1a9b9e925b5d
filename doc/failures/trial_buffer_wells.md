# Buffer wells too close under an axis-facing stage

With the stage's keeper outputs facing the axis, `outp` and `outn` leave the stage 2.8 um apart. The trial placed each buffer with its input right below its stage output, which left the n-wells of the two buffers 0.99 um apart. The kit's KLayout deck reported one `nwell.2a` error, since n-wells must be 1.27 um apart.

## Fix

`layout/trial.tcl` keeps the two buffer cells of a column at least 1.7 um apart, so their wells stay clear, and lets the buffer input stub land beside the stage output stub on the link track. Under today's stage the outputs are 5.85 um apart, so nothing moves there. The target now also stops when Magic's full rules find an error in the trial.
