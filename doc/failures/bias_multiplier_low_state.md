# Larger multiplier devices that left the bias in a low state

To cut the flicker that the multiplier puts on V(g1), M5 to M9 were first drawn at 60/12 um with C1 at 80 x 80 um, and later M5 alone at 40/8 um with C1 at 64 x 64 um. At ss_cold both versions settled after the kick into a second state with g1 near 0.1 V and `vbias` at 0.70 V, against 0.86 V at the operating point, and stayed there. The start-up only watches `vbias`, and 0.70 V is already above the point where M24 outpulls M23, so the kick let go. A weaker M24 (2/8 and 1/8 um) freed ss_cold but held the kick on for good at ff_hot, where the normal `vbias` is lowest.

M5 alone is now 40/8 um with C1 at 48 x 48 um. That starts at every corner and trim code of the `bias` bench and keeps 63 to 90 degrees of margin. A start-up that senses the multiplier itself rather than `vbias` would allow the larger devices.
