# Delay cell

The ring stage (`cells/delay_cell.sch`) is a pseudo-differential current-starved inverter pair. Each half runs from its own starved rails: a long lvt pfet on `vbp` feeds `psp` (or `psn`), a long lvt nfet on `vbn` feeds `nsp` (or `nsn`), and a gate switch on each side connects the rail to the inverter. Freezing opens the switches of every stage at once, so the starving current stops reaching the nodes while the bias lines stay where they are. Cross-coupled keepers on the supplies hold both outputs at the rails while frozen and give each edge some regeneration while running. A preset device on each output sets the fixed state (fine code 0) while `arm` is high.

The cell was sized against a ring node of 14.3 fF of estimated wiring, one phase buffer input and the next stage's inputs. In the drawn core each ring node carries 13.75 to 14.23 fF of extracted wiring (see the ring core layout notes). The `noise` bench reads the whole node at 27 to 30 fF from the charging current and the slew.

## Devices

Sizes are W/L in um. The n side (M13 to M24, M27, M28) is a copy of the p side.

| Device | Role | Type | W/L | Reason |
|---|---|---|---|---|
| M1 | starving pfet | lvt | 56/1.5, 4 fingers | L for flicker. The width sets the code at ss_cold, where this device never leaves triode (see Limits), and a wide pfet shortened the first round at ff_hot |
| M6 | starving nfet | lvt | 11.2/1.5, 2 fingers | L for flicker, width for the code range |
| M2 | gate switch, p | normal Vt | 12/0.15, 2 fingers | at the same resistance it holds about a fifth of the channel charge of an lvt device at 0.35 um. 6 um set a floor of 236 ps at ss_cold |
| M5 | gate switch, n | lvt | 2.5/0.15, 2 fingers | low resistance at a small gate load on `run` |
| M3, M4 | inverter | lvt | 3/0.35, 1.5/0.15 | lvt on both sides keeps both edges near mid-supply at every corner |
| M9 | keeper, p | normal Vt | 0.84/0.15, on `vdd` | pulls the high output to the rail, and its fight slows ff more than ss_cold |
| M10 | keeper, n | normal Vt | 0.6/0.7, on `vss` | long and large for flicker, since it still conducts at the rising crossing |
| M7, M8 | steering pair, on while frozen | normal Vt | 0.42/0.5, 0.42/0.35 | leaks part of the starving current between the rails while frozen |
| M25, M26 | release dummies | as the switches | 12/0.15, 2.5/0.15 | give back the switches' channel charge at release |
| M29, M30 | `run_local` inverter | normal Vt | 2/0.15, 1/0.15 | drives the pfet dummies so that `run` keeps its load |
| M11, M12 | preset and off dummy | normal Vt | 0.42/0.15 | both outputs carry one nfet and one pfet drain |

The DAC's diodes are still single copies of the old starving devices (10/1.5 and 4/1.5 um), so each starving pfet now carries 5.6 times and each starving nfet 2.8 times the DAC current.

## Release and the first round

While running, each output swings close to the supply before its next edge, because its keeper ties it to `vdd` or `vss` and not to a starved rail. The frozen outputs sit at the same levels, so the first edge of every stage has the swing of a settled one. With the keepers on the starved rails, a running output only reached the level that its rail had recovered to (about 0.14 V short of the supply at ff_hot), the frozen ones stood at the full rails, and every stage's first switch took 1.2 to 1.3 steps there.

While frozen the steering pair holds each starved rail just inside the supply, close to where a running rail is before an edge. A run of the analog core at tt and code 10 (`/usr/bin/python3 doc/plots/stage_start.py DIR/spec/trim/tt 10 doc/plots/stage_start.png`, where DIR is the `--out` folder of `signoff sim signoff/tailtimer.toml trim --corner tt` at commit 21add1c) gives these levels for stage 2:

| Rail | Frozen (V) | Running, over one period (V) |
|---|---|---|
| `psp`, `psn` | 1.779 | 1.674 to 1.796 |
| `nsp`, `nsn` | 0.034 | 0.000 to 0.534 |

The same run has a settled step of 203.2 ps, a start delay of 19.2 ps, and first-round steps of 1.051, 1.041, 1.033, 1.006, 0.997, 0.997 and 0.996 of the settled step. The left half of `doc/plots/stage_start.png` shows the phases and the stage 2 rails after release, and the right half the same place in a settled round.

![Stage start](plots/stage_start.png)

Note that `psp` still carries about 48 fF besides the starving device's own channel (an ac probe of one cell at tt with the rail near the supply), as much as the old cell did. The rail's share of an edge fell because the wide starving pfet holds the rail's dip to 0.12 V, against 0.27 V before.

The pfet switches take `run_b`, the nfet switches `run`. The front end drives `gate_p` with an inv_4, because behind an inv_2 `run_b` trailed `run` by about 100 ps and every stage released its n half that long before its p half, which added about 55 ps to the start delay at tt.

## Results

Each row is `signoff sim signoff/tailtimer.toml trim --corner C` at commit 21add1c, and the crossing is `signoff sim crossings/crossings.toml trim --corner ff_cold_high_supply --samples 0`. Start delay and first round are judged by the rows `start_delay` (at most 61 ps) and `first_round` (at most 1.15) at every corner.

| Corner | Code | Step (ps) | Start delay (ps) | First round | Release error (ps) | Release charge vbn, vbp (fC) |
|---|---|---|---|---|---|---|
| tt | 10 | 203.28 | 20.25 | 1.050 | 0.29 | -10.0, 15.7 |
| ss_cold | 25 | 203.67 | 39.72 | 1.026 | 0.21 | -10.9, 25.8 |
| ff_hot | 12 | 206.08 | -23.09 | 1.061 | 0.39 | -6.7, -2.6 |
| ff, -40 C, 1.98 V | 8 | 201.17 | -34.66 | 1.058 | 0.17 | -6.5, -2.7 |

At the crossing the search ran codes 15, 7, 11, 9 and 8 and found 169.8, 207.3, 185.6, 195.5 and 201.2 ps, so the ring is starved there and the step falls with the code.

The stage's own noise (`signoff sim signoff/tailtimer.toml noise --corner C`, same commit, estimate from `.noise`) is 0.099, 0.083 and 0.110 step at tt, ss_cold and ff_hot, against 0.15. Its flicker now comes mostly from the starving nfet of the falling output and the two nfet keepers (see the notes on the noise estimate).

The `power` bench at tt gave 1.4901 mW against 1.5 mW (ring 0.699 mW, buffers and latches 0.321, bias 0.250, inner counter 0.132, logic 0.088). That run was made on a copy of commit 21add1c in which the bench's supply split also moves the supply pins of the kit transistors that `ring_core` now instantiates directly, and with the logic build of the main tree, since the bench as committed stops at "no definition of sky130_fd_pr__pfet_01v8". The frozen ring draws 0.451 mW in the same run, most of it through the steering pairs.

## Ring node wiring

The step moves with the node's wiring as follows. These runs were made at commit 21add1c, on the schematic core with its wiring as a capacitor on every ring node, by moving that capacitor at fixed codes in the analog core of each corner's trim run.

| Corner | Code | 12.3 fF | 14.3 fF | 16.3 fF | ps per fF |
|---|---|---|---|---|---|
| ss_cold | 2 | 233.77 | 254.80 | 276.11 | 10.6 |
| ss_cold | 16 | 198.45 | 213.90 | 229.49 | 7.8 |
| ss_cold | 29 | 187.03 | 200.67 | 214.38 | 6.8 |
| ff_hot | 2 | 266.32 | 291.78 | 316.78 | 12.6 |
| ff_hot | 16 | 172.55 | 188.48 | 204.49 | 8.0 |
| ff_hot | 29 | 145.68 | 157.56 | 169.61 | 6.0 |

ss_cold sets the most wiring the cell can carry, about 14.8 fF for code 29. The drawn core needs only codes 7, 17 and 10 at tt, ss_cold and ff_hot (see the ring core layout notes), so its ring runs faster than the 14.3 fF estimate did.

## Release charge

The net charge that the ring takes from a filtered line by the end of its first round is 6.5 to 25.8 fC (table above), against 1 fC. It is the starving devices' gate charge in the frozen state against their average while running, and the steering pair sets it through the frozen rail level. In fixed-code runs of the analog core at tt, a steering pair of L = 1 um left 45 fC on `vbp`, 0.5 um 15 fC and 0.35 um -8 fC, and `vbn` crosses zero at a different length. Lengths of 0.42 um (pfet) and 0.3 um (nfet) brought tt within 7 fC on both lines but left 19.5 fC at ss_cold and -16.6 fC at ff_hot, because the running rails' average moves with the corner while the frozen level follows the steering pair. A stronger pair also pulls the frozen rails away from where a running rail is before an edge, which lengthens the start at ss_cold (32 ps with L = 1 um against 54 ps with 0.5 and 0.35 um, in fixed-code runs with the larger inverters of the next section). The frozen state can therefore match the running one at one corner only, and the row stays missed.

## Limits

- At ss_cold the starving pfet sits at `vbp` about 1.16 V below `vdd` and needs about 0.6 V across it to saturate, so it stays in triode and the step hardly follows the code there (215.5 ps at code 15, 202.1 ps at code 27). A bias with less overdrive on the pfet would give ss_cold a steeper trim.
- The power row is met by 10 uW. In fixed-code runs of the analog core, larger inverters (4/0.35 and 2/0.15 um) took ss_cold to code 15 and its wiring limit to about 16.9 fF, but the supply current at tt rose by about 7%, which would break the power row.
