# Release kick on the bias lines

With plain drain-side gating and half-size dummy switches, a prototype ring on a diode-fed 2 pF line pair at typical ran fast for the first periods after release and gave a release time error of 89 ps (0.47 step, against 0.3). The period-averaged line excursion after release corresponded to about 11 fC on vbn and 26 fC on vbp. While gated, the starving drains sit at the rail in deep triode, and their gate charge differs from the average while running, so the lines take a kick at every release.

Each side of the delay cell now steers its starving current into a short path between its own starved rails while frozen (a pfet and an nfet, each W = 0.42 um, L = 0.3 um, gated by `run` and `run_b`). The steering pair also serves as the complementary dummy of the gate switches. Full steering with minimum-length devices overshot the other way (-111 ps), so the length was swept (0.2 um gave -41 ps, 0.3 um 2 ps, 0.4 um 18 ps, 0.6 um 29 ps, 1 um 62 ps).

The trim bench with the real bias and trim DAC then measured 5.8 ps at typical (code 17) and 4.3 ps at ss_cold (code 31). At ff_hot (code 6) it measured 286 ps, with the second period 180 ps long and the period still drifting at 40 ns, so the fix does not hold at a low starving current and that case stayed open.

The lvt stack of the later delay cell changed the balance again. With L = 0.3 um the `trim` bench measured 40.7 ps (tt), 20.9 ps (ss_cold) and 63.3 ps (ff_hot), every early edge late. A ring on ideal diode currents with L = 0.2 um gave 9 ps, 3 ps and -31 ps, and 0.25 um gave 32 ps at tt and 41 ps at ff_hot. With L = 0.2 um the `trim` bench now measures 9.3 ps at tt (code 9), 3.4 ps at ss_cold (code 17) and 36.6 ps at ff_hot (code 18), inside the 61 ps budget at all three corners.

The bias change for noise (a four times larger reference into twenty units, larger DAC units and 2.5 pF line caps) moved it once more. At ff_hot the `trim` bench measured 92.8 ps with L = 0.2 um (fresh-clone CI run of commit 72587d2), and the P0 edges ran up to 93 ps early against the line through the settled ones, closing over about 20 ns. Averaged over each period, `vbp` rose by 12 mV at release and `vbn` fell by 8 mV through the mirror, then both crept back with a time constant of roughly 15 ns, so the ring started slow and sped up. While frozen, the steering pair pulled each starved rail about 140 mV further from the supply than its running average. We swept the pair's length on fixed-code runs of the whole core at the three corners:

| L (um) | tt | ss_cold | ff_hot | vbp step at ff_hot (mV) |
|---|---|---|---|---|
| 0.2 | 16.1 | 15.4 | 92.8 | 12.4 |
| 0.25 | | | 39.9 (`trim` bench) | |
| 0.3 | 10.2 | 2.0 | 22.9 | 9.3 |
| 0.35 | 18.5 | 3.6 | 13.1 | 8.0 |
| 0.4 | 21.9 | 6.9 | 15.1 | 6.6 |
| 0.5 | 25.9 | | 29.7 | 4.4 |

A longer pair does not come free. It also slows the ring's first round after release, and the `intervals` bench at ff_hot (probe Stops one ring period late and a second placement, `signoff sim signoff/tailtimer.toml intervals --corner ff_hot` on copies of the project) gave a code error against the interval of 1.558 steps with L = 0.25 um and 1.863 steps with L = 0.35 um, and a wrap error of 1.259 and 1.700 steps. With L = 0.2 um and the earlier probe the code error was 1.291 steps, but there the slow drift after release made the ring run faster than the trimmed step later on and so hid part of the first round's loss. The pair now has L = 0.25 um, with a release time error of 39.9 ps at ff_hot (`trim` bench). The first round itself is the open item on the ring's start.
