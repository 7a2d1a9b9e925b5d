# Stage noise, attempt 1: larger starving and keeper devices

Copies of the delay cell were run in the `.noise` deck of the `noise` bench with the crossing state and trim code of the tt run kept, so the figures are rough.

| Change | Stage white | Stage flicker | Stage (step) |
|---|---|---|---|
| as drawn | 0.118 | 0.357 | 0.376 |
| starving devices 2x W and L | 0.107 | 0.333 | 0.350 |
| starving devices 4x W and L | 0.106 | 0.330 | 0.346 |
| nfet keepers 4x W and L | 0.143 | 0.225 | 0.266 |
| nfet keepers 8x, starving 4x | 0.151 | 0.111 | 0.188 |

The starving devices alone cannot reach 0.15 step, because the nfet keeper of the rising output dominates the flicker. Larger keepers trade flicker for crowbar white noise, and none of these copies met the row. Details are in the noise estimate document, section "What sets the stage noise".
