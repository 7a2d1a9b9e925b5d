# Ring started late after release

The first edges after `run` rises were slow. In the trim deck at typical (code 18, private run), P1 rose 386 ps after `run` and the next four steps took 251, 286, 255 and 229 ps before the ring settled at 203 ps. The whole ring therefore started 1.8 steps late. The release error cannot see this, because it compares early edges with a line fitted after 20 ns, so the bench now also prints `start_delay_ps`. This is the intercept at n = 0 of the line fitted to the settled P0 rises (P0 rise n is step event 8n), less the time at which `run` crosses half the supply. A clean start gives 0, and we aim for less than 60 ps.

Before any change the bench gave these figures:

| Corner | step (ps) | code | release error (ps) | start delay (ps) |
|---|---|---|---|---|
| tt | 202.66 | 18 | 13.39 | 372.07 |
| ss_cold | 204.14 | 26 | 3.47 | 118.86 |
| ff_hot | 203.94 | 25 | 43.98 | 489.74 |

## Cause

The bias lines moved by less than 10 mV at release (same run), so the loss is inside the cell. We probed the trim deck at a fixed code with the starved rails and the nodes between gate switches and inverters saved (tt, code 18, 20 ns).

While running, each edge is fed from the charge on the starved rails. psp is near 1.76 V and nsp near 0 V just before an edge, and they dip to about 1.49 V and rise to about 0.47 V during it. While frozen, the steering pair holds psp at 1.60 V and nsp at 0.14 V. At release two things take charge from the rails before the first edge:

- The pfet gate switch (lvt, W = 8 um, L = 0.35 um) forms its channel at release and takes it from psp. In stages s2 to s4 psp fell from 1.60 V to about 1.44 V within 0.3 ns.
- In s1, which is the stage whose input disagrees, the node between the gate switch and the inverter sits at the output level of the opposite rail (pvp near 0.16 V, nvn near 1.5 V). At release it is shared with the starved rail. psp of s1 fell to 1.1 V, and nsn of s1, which is a small node, rose by about 0.3 V.

s1 then rose at the bare starving current, and its slow edges slowed the next stages in turn. With strong `run` drivers and the p-side channel charge given back (private run, tt, code 18), s1 came within 120 ps, but the edges of s2 to s4 stayed slow because s1's n side still started from a raised nsn.

Raising the frozen rails did not help. With longer steering devices psp froze at 1.71 V at tt and the start delay fell only from 359 ps to 349 ps (code 18, 12 ns runs). With the dummies of attempt 3 and 1.5 um nfet switches it grew at ff_hot (code 21, 20 ns runs) from 331 ps at L = 0.2 um to 368 ps at 0.3 um and 399 ps at 0.5 um. Clamping the starved rails to the supplies while frozen, in place of the steering pair, made the ring fast and weakened the trim (code 1 at tt and no code at ff_hot in the private trim search). Extra capacitance on the starved rails did the same.

## Attempts

Each attempt was run with the `trim` bench (schematic, trim search through the real bias and DAC) at tt, ss_cold and ff_hot.

### Attempt 1: release dummies on run

A same-size dummy was placed on each starved rail, drain and source tied to the rail, on the opposite gate signal: pfet lvt W = 8 um, L = 0.35 um on psp and psn driven by `run`, and nfet lvt W = 2 um, L = 0.15 um on nsp and nsn driven by `run_b`.

| Corner | step (ps) | code | release error (ps) | start delay (ps) |
|---|---|---|---|---|
| tt | 203.19 | 7 | 8.88 | 496.48 |
| ss_cold | 203.79 | 20 | 0.91 | 41.91 |
| ff_hot | 203.25 | 13 | 144.49 | 993.19 |

The pfet dummies load `run` with about 190 fF. In the bench `run` follows `run_b` through one `inv_4`, so `run` crossed half supply about 380 ps later than before while `run_b` kept its timing, and the p side of every stage was released long before the n side. The dummy junctions also sped the ring up, so the codes fell and the ring started at a lower current. The release error at ff_hot failed.

### Attempt 2: smaller gate switches

The pfet gate switches and their dummies went to W = 4 um to halve the load on `run`.

| Corner | step (ps) | code | release error (ps) | start delay (ps) |
|---|---|---|---|---|
| tt | 204.86 | 26 | 24.92 | 156.08 |
| ss_cold | 219.56 | 31 | 3.85 | 20.71 |
| ff_hot | 209.01 | 31 | 93.13 | 313.28 |

The narrow switches slowed the ring, so ss_cold missed the step window at the top code and ff_hot needed code 31. The release error at ff_hot failed again.

### Attempt 3: dummies on a local run line, narrower nfet switches

The pfet gate switches are back at W = 8 um. Their dummies (W = 8 um) take `run_local` from an inverter in each cell, driven by `run_b`, so `run` keeps its old load and the dummy charge follows the switch charge by one gate. The nfet gate switches and their dummies went from W = 2 um to 1.25 um, which shrinks the node that s1 shares with nsn. In a private copy of the trim search, W = 1.5 um gave 393 ps at ff_hot (code 21), and with W = 1 um ss_cold needed code 31.

| Corner | step (ps) | code | release error (ps) | start delay (ps) |
|---|---|---|---|---|
| tt | 203.74 | 18 | 17.10 | 161.42 |
| ss_cold | 204.56 | 28 | 1.41 | -1.18 |
| ff_hot | 204.95 | 24 | 52.17 | 308.33 |

Every row of the trim bench is met at the three corners, and the start delay fell by 57% at tt and 37% at ff_hot. The 60 ps aim is still missed at tt and ff_hot, and ss_cold now needs code 28 against the 2 to 29 of the plan. With `run` low the ring held its preset state for 60 ns after the preset ended at all three corners (private run of the trim deck with the release moved past the end, codes 18, 28 and 24). The frozen levels were 0.15 V and 1.60 V at tt, 0.06 V and 1.54 V at ss_cold, and 0.23 V and 1.67 V at ff_hot.

## Still open

The start delay is 0.8 step at tt and 1.5 steps at ff_hot. At ff_hot, stages s2 to s4 are each still about 90 ps slow on their first edge with s1 on time (private run, code 24). Their frozen inputs stand 0.23 V and 0.31 V from the rails, and the first edges take about 600 ps from 20 to 80% against 380 ps while running. Part of the ff_hot figure is the slow drift that also sets the release error, since a fit to the edges between 10 and 20 ns gave 240 ps at code 24. The whole-circuit benches, the zero offset and the power were not rerun with this cell.

## Effect on the linearity

The timed model takes the start as a delay and an exponential drift fitted to the first crossings after release (the `model` bench). In the fresh-clone CI run of commit b8adb39 the start delay was 416, 194 and 628 ps at tt, ss_cold and ff_hot (`trim`), and the first codes above the zero-interval code came out wide. At ff_hot the widest is 1.29 to 1.45 steps over the 8 mismatch samples, so the DNL misses its 0.35 step limit there, and the wide codes add up to an INL of 1.32 to 1.78 steps. At tt the DNL is 0.11 to 0.24 and the INL 0.43 to 0.63, and from code 20 up no code at tt exceeds 0.035. The same loss sets the code error against the interval at ff_hot (1.84 steps), because it falls after the zero-interval sample.

The fix is not found. Moving the zero-interval sample past the slow first switches would put the zero offset past its 3 step limit, since the first four or five steps are slow. What is left is the cell itself, whose stages s2 to s4 start from frozen inputs 0.23 to 0.31 V from the rails at ff_hot.

## Resolution

The stage was resized for the buffered ring node, and the keepers moved to the supplies (see "Slow first round with keepers on the starved rails"). The `trim` bench at commit 21add1c gives start delays of 20.25, 39.72 and -23.09 ps at tt, ss_cold and ff_hot, each first-round step within 1.061 of the settled one, and the rows `start_delay` and `first_round` hold them. The whole-circuit benches were not rerun with this cell.
