# Ring step barely followed the trim current

The first delay cell had wide starving devices (nfet W = 8 um, L = 1.5 um), half-size inverters and keepers tied to the rails. In a prototype ring at typical with the real latch and buffer loads, the step moved only from 225 ps to 196 ps between trim codes 0 and 31, although the starving current changed 2.55 to 1. The starving drains stayed within 0.2 V of the rails through every edge, so the devices sat in triode and the edges were set by the small inverters and by the unstarved keepers fighting them.

The keepers now take their supply from the starved rails (psp, nsp), and the inverters and gate switches were made wide enough (1/2 um and 2/4 um) that the starving devices (nfet 4/1.5 um, pfet 10/1.5 um) set the current. The same prototype then gave 273 ps at code 0 and 167 ps at code 31.

The prototype results above are background. The three recorded attempts below were each run with the `trim` bench (schematic, trim search through the real bias and DAC) at tt, ss_cold and ff_hot. Before them the bench gave 203.4 ps at code 17 (tt), 311.9 ps at code 31 (ss_cold, no code reached the window) and 208.9 ps at code 6 with a 286 ps release error (ff_hot).

## Attempt 1: low-Vt starving devices and nfet stack

The four starving devices and their three diode copies in `trim_dac` became lvt, which gives back about 0.4 V of headroom under `vbp` at ss_cold. The inverter nfets and the nfet gate switches also became lvt, and the pfet gate switches went from W = 4 to 8 um. An exploration with ideal diode currents had shown that lvt starving devices alone still left the step at 240 ps at ss_cold with 100 uA, because the nfet stack set the edge there.

| Corner | step (ps) | code | release error (ps) | ring current (uA) |
|---|---|---|---|---|
| tt | 203.7 | 5 | 8.9 | 263 |
| ss_cold | 204.5 | 29 | 6.5 | 223 |
| ff_hot | 134.1 | 1 | 1266 | 470 |

ss_cold came inside the window but at the top of the allowed codes. At ff_hot the step no longer followed the code at all (132 ps at code 0, 117 ps at code 15), so the search ran into code 0. The phases were in the right order, and the ring drew more than the starving current can explain. With lvt nfets and normal-Vt pfets in the inverters, the two sides of a stage overlapped for most of the period, and the keepers rather than the starving current set the edges.

## Attempt 2: low-Vt pfets in the stack

The inverter pfets and the pfet gate switches became pfet_01v8_lvt at L = 0.35 um (the lvt minimum), W = 2 and 8 um. Both inverter devices now turn on near mid-supply at every corner. The exploration with ideal currents gave about 39 uA for 204 ps at tt, 52 uA at ss_cold and 56 uA at ff_hot, a spread of 1.4 to 1 against 1.9 to 1 before.

| Corner | step (ps) | code | release error (ps) | ring current (uA) |
|---|---|---|---|---|
| tt | 203.5 | 6 | 40.7 | 284 |
| ss_cold | 204.7 | 13 | 20.9 | 232 |
| ff_hot | 201.9 | 14 | 63.3 | 436 |

Every step was met with a code inside 2 to 29, and one code moved the step by 3.5% at ff_hot. The release error at ff_hot was just over the 61 ps budget. Every early edge was late, so the ring ran slow for a few periods after release and the steering pair now carried too little current for the new stack.

## Attempt 3: steering length and R2

The steering pair went from L = 0.3 to 0.2 um. In the exploration with ideal currents, 0.2 um gave release errors of -31 ps (ff_hot), 9 ps (tt) and 3 ps (ss_cold), and 0.25 um gave 41 ps and 32 ps at ff_hot and tt. R2 went from L = 79 to 88 um, which lowers the reference by about 10% and moves the tt code away from the bottom of the range.

| Corner | step (ps) | code | release error (ps) | ring current (uA) |
|---|---|---|---|---|
| tt | 203.7 | 9 | 9.3 | 284 |
| ss_cold | 204.3 | 17 | 3.4 | 233 |
| ff_hot | 201.7 | 18 | 36.6 | 437 |

Every row of the trim bench is met at the three corners, with codes from 9 to 18. One code moves the step by 1.7% at tt and 3.1% at ff_hot. The ring current is the whole `vdd_ring` supply with the phase buffers, so the ring draws about 0.51 mW at tt. This is the design now in the cells.

## Crossings after attempt 3

The `trim` bench was also run outside signoff on the final cells at four crossings, with corner headers made from the ss_cold and ff_hot ones.

| Crossing | step (ps) | code | release error (ps) |
|---|---|---|---|
| ss, -40 C, 1.98 V, high R | 204.6 | 7 | 35.4 |
| ss, -40 C, 1.62 V, low R | 204.9 | 7 | 3.5 |
| ff, 85 C, 1.62 V, low R | 203.5 | 12 | 8.6 |
| ff, 85 C, 1.98 V, high R | 207.0 | 31 | 37.8 |

The last crossing is a miss, because it needs code 31 against the 2 to 29 of the plan. There the reference is low (high R2, low V(g1)) while the hot ring sits on the steep part of its curve (425.7 ps at code 15, 212.2 ps at code 30). Three attempts are used up, so it stays listed. A reference that follows the stage better at fast and hot, or a DAC with more range above the base units, would be the next step.
