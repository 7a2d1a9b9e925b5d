# Release kick on the bias lines

With plain drain-side gating and half-size dummy switches, a prototype ring on a diode-fed 2 pF line pair at typical ran fast for the first periods after release and gave a release time error of 89 ps (0.47 step, against 0.3). The period-averaged line excursion after release corresponded to about 11 fC on vbn and 26 fC on vbp. While gated, the starving drains sit at the rail in deep triode, and their gate charge differs from the average while running, so the lines take a kick at every release.

Each side of the delay cell now steers its starving current into a short path between its own starved rails while frozen (a pfet and an nfet, each W = 0.42 um, L = 0.3 um, gated by `run` and `run_b`). The steering pair also serves as the complementary dummy of the gate switches. Full steering with minimum-length devices overshot the other way (-111 ps), so the length was swept (0.2 um gave -41 ps, 0.3 um 2 ps, 0.4 um 18 ps, 0.6 um 29 ps, 1 um 62 ps).

The trim bench with the real bias and trim DAC then measured 5.8 ps at typical (code 17) and 4.3 ps at ss_cold (code 31). At ff_hot (code 6) it measured 286 ps, with the second period 180 ps long and the period still drifting at 40 ns, so the fix does not hold at a low starving current and that case stayed open.

The lvt stack of the later delay cell changed the balance again. With L = 0.3 um the `trim` bench measured 40.7 ps (tt), 20.9 ps (ss_cold) and 63.3 ps (ff_hot), every early edge late. A ring on ideal diode currents with L = 0.2 um gave 9 ps, 3 ps and -31 ps, and 0.25 um gave 32 ps at tt and 41 ps at ff_hot. With L = 0.2 um the `trim` bench now measures 9.3 ps at tt (code 9), 3.4 ps at ss_cold (code 17) and 36.6 ps at ff_hot (code 18), inside the 61 ps budget at all three corners.
