# Drawn phase wiring puts the ring far outside its trim range

The ring was sized and trimmed on the schematic, whose phase nodes carry no wiring. Once the ring core was drawn, every phase net came out of Magic with about 36 fF of wiring capacitance (capacitance only, `signoff extract signoff/ring_core.toml ring_core`). With that netlist the `trim` bench at tt found no code near 204 ps: the search ran from code 15 (a P0 period of about 12 ns on the first cut) and stopped with "no code brackets the target step". A run of the same deck at a fixed code 31 (the fastest), outside signoff and on the layout of the fourth row in the table below, gave 883 ps per step after 20 ns, against 205.2 ps at code 9 on the schematic.

## Cause

The phase node has very little capacitance of its own. We added a plain capacitor from every phase to `vss` in the schematic netlist and ran the `trim` bench at tt outside signoff:

| Added per phase | Code | Step (ps) |
|---|---|---|
| none | 9 | 205.17 |
| 3 fF | 31 | 213.61 |
| 6 fF | 31 | 268.30 |
| 36 fF | 31 (fixed) | 906.8 |

The step grows by about 13% per fF, so the node holds about 8 fF of its own (the inverter gates of the next stage, the keepers, two latch inputs and a buffer input). The trim has little room above the code it needs now: with 3 fF added the search log shows 262.5 ps at code 15 and still 213.6 ps at code 31. So even 3 fF of wiring, less than any drawn layout can give, takes the step out of the window at typical. The schematic with 36 fF per phase (907 ps) agrees with the extracted core (883 ps), so the phase wiring explains the whole slowdown and nothing else in the extraction does.

## What the layout tried

Each figure is the wiring capacitance of p0 to p7 from the extraction at tt.

| Layout | Per phase (fF) |
|---|---|
| First cut: bus pitch 0.7 um, band tracks at the rails, source and drain columns over the whole band | 42.1 to 43.0 |
| p band tracks next to the gate lane (shorter metal3 jumpers) | 41.0 to 41.9 |
| Bus pitch 1.0 um | 39.4 to 40.7 |
| Source and drain columns only as deep as the device or the last band track | 35.5 to 36.7 |
| Slot and ring offset chosen by the script (11.63 um and 2.35 um) | 35.5 to 37.2 |
| Column floorplan, stages in the order 1, 2, 4, 3 | 26.4 to 27.7 |
| Channel order p0 to p7, poly gate lines and moved leaf pins (present script, see the ring core layout document) | 22.6 to 23.5 |

About 15 fF of this is inside the cells (6.9 fF on a stage output, 2.8 fF on a stage input, 2.1 and 1.9 fF on the two latch inputs and 0.9 fF on the buffer input). The rest is the bus (eight tracks of about 88 um, with about 5 fF to each neighbouring track) and its metal3 stubs, about 4 fF of which is coupling to the complementary phase.

## Open (first cut)

The cells have to change, and they are not the layout's to change. The stage must carry about 4.5 times its present current for the same step with this wiring, or the wiring must shrink by a similar factor. A layout with stage, latches and buffers of one phase pair in one column would drop most of the bus, but the wrap still needs two stage pitches of wire for every phase. Widening the starving devices alone is not enough. On a copy of the project with them four times wider in `delay_cell` only (40/1.5 and 16/1.5 um, so four times the current at a code) and the core drawn to match, the `trim` bench at tt on the extracted core gave 442.5 ps at code 15 and 414.9 ps at code 31. The inverters and gate switches then set the edges, so they must grow as well, which adds to the node's own capacitance, and the trim range must be rechecked at every corner. Until then the `ring_core` step row fails at every corner on the extracted core.

## Attempts at the cause

These are the three attempts made on the cause, the load that the stage can carry. The ring core step row stays missed after them.

1. Starving devices four times wider, on the first layout (above): 442.5 ps at code 15 and 414.9 ps at code 31 at tt.
2. The drawn wiring cut to 23 fF by the column floorplan and the leaf changes in the table. On that extraction the `trim` bench of the ring core's configuration stops at code 31 with 623.1, 639.2 and 706.8 ps at tt, ss_cold and ff_hot (fresh-clone CI run of commit 0326686). Fixed-code runs of the whole analog core outside signoff, with P0 rises from 20 to 60 ns, give 692.8 and 564.8 ps a step at codes 20 and 31 at tt, 678.2 and 586.6 ps at ss_cold, and 846.7 and 636.6 ps at ff_hot.
3. The stage resized on its schematic, with a capacitor added on every phase for the drawn wiring, the replicas loaded alike, and fixed-code runs of the whole core at the three corners of the specification. The starving devices were scaled by ks, the switches and inverters by kw, and the keepers kept at minimum size. Step in ps, and power at tt:

| ks, kw | Added per phase | tt, codes 0 / 10 / 20 / 31 | ss_cold, codes 0 / 10 / 20 / 31 | ff_hot, codes 0 / 10 / 20 / 31 | Power at tt, code 10 / 31 (mW) |
|---|---|---|---|---|---|
| 2, 1.5 | 10 fF | 207.7 / 180.5 / 164.8 / 155.8 | 245.9 / 210.8 / 194.3 / 184.9 | 190.8 / 176.6 / 153.8 / 141.3 | 1.19 / 1.45 |
| 2, 1.5 | 12 fF | 241.2 / 202.6 / 182.3 / 171.0 | 276.9 / 233.7 / 213.7 / 202.4 | 264.2 / 206.3 / 173.1 / 156.4 | 1.15 / 1.40 |
| 2, 1.5 | 15 fF | 298.8 / 238.1 / 209.9 / 194.6 | 325.5 / 269.3 / 243.6 / 229.2 | 450.0 / 257.5 / 204.7 / 180.5 | 1.08 / 1.35 |
| 2, 1.5 | 18 fF | 363.8 / 276.2 / 239.1 / 219.3 | 376.3 / 306.2 / 274.5 / 256.7 | 584.3 / 313.9 / 239.1 / 206.2 | 1.01 / 1.31 |
| 2, 2 (keepers 1.33) | 15 fF | 254.2 / 219.2 / 193.3 / 177.1 | 308.6 / 252.8 / 224.9 / 208.3 | 187.8 / 234.8 / 192.8 / 168.0 | 1.20 / 1.51 |
| 2, 2 (keepers 1.33) | 21 fF | 389.6 / 293.5 / 247.7 / 221.4 | 406.1 / 320.8 / 280.2 / 256.3 | 732.0 / 372.0 / 265.5 / 218.3 | 1.06 / 1.42 |

At ss_cold the step hardly follows the current near the top codes, because the switches and inverters limit it there, so ss_cold sets the most wiring the stage carries: about 12 fF per phase with ks = 2 and kw = 1.5. Wider inverters against minimum keepers bring ss_cold down but make the ring non-monotonic in the trim code at ff_hot (187.8 ps at code 0 against 234.8 ps at code 10), and with weaker keepers still (keepers at L = 0.3 um, ks = 1.5, kw = 2, 12 fF, in a run at ff, 85 C and 1.98 V with nominal resistors) the two halves of the ring fell into the common-mode state that an eight-inverter loop allows (every phase and its complement at the same level) and the ring stopped. Balanced scaling (keepers with the inverters) keeps the ring safe, but the stage then draws its current through the keeper fight for the whole edge and the power follows the load. Scaled from the present stage, which draws about 0.6 mW at tt, we estimate about 1.9 mW for 23 fF. So this stage cannot carry the drawn 23 fF within the 1.5 mW power limit and its trim range, and the drawn wiring would have to come down to about 12 fF, which needs leaves of a different style (about 13 fF of the 23 fF is inside the cells), or the ring nodes must be buffered from the latch wiring.
