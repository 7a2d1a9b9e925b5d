# Ring core layout

The ring core (`ring_core`) is the one drawn block of the converter. It holds the four delay stages of the ring, the eight phase buffers, the eight StrongARM latches, the copy of a buffer's first stage that the latch clock passes through, and the two kit inverters that drive the latch clocks. The Magic Tcl script `layout/ring_core.tcl` draws it. It takes the delay stage from `layout/delay_cell.tcl` and the other leaves from `layout/leaves.tcl`, and writes `build/layout/ring_core.gds` with the `.mag` views next to it. Nothing it writes is committed. Both configurations simulate the extracted core, capacitance only, in place of `spice/ring_core.spice`, which is its LVS schematic and carries no wiring.

![Ring core layout](plots/ring_core.png)

## Floorplan

The block is built in columns. Stage k drives exactly pk and pk+4, and buffers k and k+4 and latches k and k+4 load exactly that pair through the buffers' first-stage outputs (`mid`), so each column holds one stage with its two buffers and two latches below it. The only phase wires that leave a column are the links from a stage's outputs to the next stage's inputs, and the `mid` wires never leave their column. The stages stand in the folded order 1, 2, 4, 3, so that every link spans one or two columns and the crossed wrap from stage 4 to stage 1 is no longer than the others. Every phase track is drawn to the length of the longest one, so the one-column links carry the same wire as the two-column links.

The block is 143 um by 79 um (11245 um2), built in rows from the bottom:

| Row | Contents | Pitch |
|---|---|---|
| clock drivers | the clock copy, then two `sky130_fd_sc_hd__clkinv_4` between two well taps | kit rows |
| clock channel | metal2 tracks `sample`, `sample_d`, `clk_b`, `clk_a` | 0.7 and 0.9 um |
| latches | dummy, then latches k and k+4 of each column (k+4 mirrored), dummy | 11.63 um |
| mid channel | a `vss` track for the dummy latches, then `mid` k and k+4 of each column | 1.0 um |
| phase buffers (flipped) | dummy, then buffers k and k+4 of each column, abutting on its centre line, dummy | 23.26 um a pair |
| phase channel | `vdd` shield, a free track, p4 to p7 and p0 to p3, a free track, `vss` shield, all metal2 | 1.2 um |
| ring | dummy, stages 1, 2, 4, 3, dummy | 23.26 um |

A column is two latch slots wide (23.26 um), and the stage is drawn at that width. The buffer row is flipped, so a buffer's input leaves through the top towards the phase channel and its `mid` through the bottom towards the latches. Buffer k+4 is the mirror image of buffer k about the column's centre line, and latch k+4 the mirror image of latch k, so the two `mid` wires of a column span the same width. A `vss` spine on the left and a `vdd` spine on the right, both metal1, collect the rails of every row and every shield.

Each leaf is drawn once and placed as identical instances. Inside a leaf the n devices hang below a gate lane and the p devices stand above it, each device on a diffusion island with its gates contacted on the lane side. The ring-wide nets `run`, `run_b`, `preset`, `preset_b` and `vbn` run on full-width lane tracks of the stage, and `vbp` on a full-width track above its p band, so the stages join them by abutment.

## Delay stage

The stage is two mirror images about its axis, the `outp` side on the left. From the cell edge towards the axis, each half has these islands:

- p band: the steering pfet (M7), the release dummy (M25, one 12 um finger), the starving pfet (M1, two fingers of 28 um on either side of a `vdd` column), the gate switch (M2, one 12 um finger), the inverter pfet (M3) and the off dummy (M12), all on one stepped diffusion;
- n band: the steering nfet (M8), then the starving nfet (M6, three fingers of 3.735 um), the release dummy (M26), the gate switch (M5) and the inverter nfet (M4);
- on the axis, one p island with both keeper pfets (M9, M21) on a shared `vdd` column and one n island with the preset device, both keeper nfets and the preset dummy (M11, M10, M22, M24).

The keepers of both halves stand on the axis next to the output drains, so each keeper gate reaches the other half's output on a short poly line and a metal1 jog in the lane. All four phase pins leave through the bottom edge within 2.5 um of the axis (`inp` 2.455 um left of it, `outp` 1.02 um), so a link is only about 3.5 um longer than the column pitch. The starving pfet is two 28 um fingers in a tall p band. The p band only costs area, while every stub crosses the n band, so the n band is kept 4.4 um deep. The `run_local` inverter (M29, M30) is split into one finger a half near the cell edges, and n taps run up both cell edges, since the p band is too tall for the top tap alone.

Devices with different widths share one diffusion, which steps 0.075 um clear of the narrower gate's poly end. A column between an lvt and a normal-Vt gate is 0.42 um wide. M6 is drawn at 3 x 3.735 um (11.205 um), within LVS's 1% of its 11.2 um.

## Phase wiring

Each phase is one metal2 track in the phase channel, 50.00 um long, starting at its own first stub. A track that would run past the end of the channel is extended to the left instead. Each load drops to its own track through one metal3 stub and one via2, and a stub runs only from its cell to its own track. Every phase has three stubs, its stage's output and the next stage's input from above and its buffer's input from below. The script places the ring row at the offset that gives the shortest phase tracks while keeping every pair of stubs at least 0.8 um apart, and it stops with an error if no offset does.

In columns 1 and 2 (stages 2 and 4), whose outputs run two columns on, the left buffer takes the complement of the stage's `outp` phase, so each buffer sits inside the span of its link and adds nothing to the longest track.

The tracks are stacked in phase order, so every phase lies between the phases one step before and one step after it and never next to its complement. The tracks start at different places, so the overlap of two neighbours depends on where the order starts and which way it runs. Of the sixteen such orders, p4 to p7 and then p0 to p3 from the top gives the most even wiring (13.75 to 14.23 fF). The other fifteen spread by 0.77 to 1.53 fF (`signoff extract` of each). The two edge phases have a free track and then a shield on their outer side.

## Latch clock

The copy of the buffer's first stage takes `sample` and drives `sample_d`, which reaches the inputs of the two `clkinv_4` drivers. `clk_a` (latches 0 to 3) and `clk_b` (latches 4 to 7) run side by side from the first latch clock to the last, since they switch together, and no rail track runs beside them. The dummy latches take their clock from their own `vss` rail. Each latch reaches its clock through one metal3 stub from below. The clock wiring still slows the latches at ss_cold (see the open items and the failure note "A latch turned over at ss_cold on the extracted core").

## Matching

- The stages are identical instances in one row with one orientation, and a dummy stage closes each end, so every stage has a stage on both sides.
- Each stage is drawn as two mirror images about its axis, so the stage adds no skew between pk and pk+4. The only devices that differ between the halves are the two preset devices and their dummies (a device of the same size with its gate on a rail), which sit at mirrored places. The keeper cross-coupling in the lane is the one wire that is not mirrored (`outp` crosses on the `vbn` track and `outn` on the `preset` track).
- Each phase node carries exactly one buffer input, one stage input and one stage output, each through one stub and one via, and each `mid` node one buffer's second stage, one positive and one negative latch input.
- The latches are identical instances in one row with a dummy at each end, and so are the buffers. The latch input pair is one common-centroid quad (inp, inn, inn, inp) on two islands that share the tail, and every other latch device has its mirror image across the latch axis. The latch's tracks are mirror images where the gate contacts allow: the tail runs on both sides of the `xn` and `xp` tracks in the n band, and in the lane an empty track lies between the inputs and the outputs and another between `outn` and the clock, which must stay at the top of the lane because its p gates are contacted there. The clock still couples 1.03 fF into `outn` and 0.81 fF into `outp`, against 1.20 and 0.74 fF with the clock track next to `outn`.
- `clk_a` and `clk_b` both run from the first latch clock to the last, and every latch reaches its clock through the same stub and via.

The dummies are tied so that they draw no current. A dummy stage has `inp` on `vss` and `inn` on `vdd` and shares the ring-wide nets, a dummy latch has its clock and inputs on `vss`, and a dummy buffer has its input on `vss`. The dummy stage and buffer stubs drop to the shields, and the dummy latch inputs to the `vss` track of the mid channel. `spice/ring_core.spice` carries the same instances with the same ties.

## Ports

Every port is labelled on metal in the top cell, and so are the internal latch clocks `clk_a` and `clk_b`, which the benches probe.

| Ports | Label on |
|---|---|
| `run`, `run_b`, `preset`, `preset_b`, `vbn`, `vbp` | ring-wide tracks of stage 1 (metal2) |
| `p0` to `p7` | phase tracks (metal2) |
| `sample`, `clk_a`, `clk_b` | clock channel (metal2) |
| `clk0`, `clk4` | output track of buffers 0 and 4 (metal2) |
| `lp0` to `lp7`, `ln0` to `ln7` | output tracks of the latches (metal2) |
| `vdd`, `vss` | spines (metal1) |

## Rebuilding

`make layout` runs the script in Magic (`make all` depends on it), and `make layout-plot` redraws the plot above with KLayout. A device resized in `cells/delay_cell.sch` must be resized in the islands of `delay_cell` too, since LVS compares the two. The drawn fingers are not in the schematic, and netgen merges them into one device for LVS.

Magic's DRC does not see two metal1 risers of different nets that overlap, since it merges them into one shape, so only LVS finds such a short. A lane is reached from the n side by a riser going up and from the p side by one coming down. Where an n gate and a p gate stand within 0.4 um of each other, the n gate's lane must therefore lie below the p gate's lane. `delay_cell` checks that order and stops with an error where it is broken.

## Results

The figures below come from the script at commit 5111ae9, with these commands:

    make layout
    signoff run signoff/ring_core.toml
    signoff extract signoff/ring_core.toml ring_core

The wiring of a net is the sum of every capacitor on it in `build/extracted/ring_core.spice`, coupling included.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS, Magic and netgen | match |
| Area (`ring_core.area_um2`) | 11245 um2 |
| Wiring of p0 to p7 | 14.26, 14.23, 14.17, 14.07, 13.92, 14.11, 13.99, 13.78 fF |
| Coupling of p0, p1, p2, p3 to their complements | 1.12, 1.12, 1.23, 1.49 fF |
| Wiring of `mid` 0 to 7 | 9.11 to 9.13 fF |
| Latch 0: clock into `outn` and `outp`, tail into `xn` and `xp` | 1.03 and 0.81 fF, 1.24 and 1.07 fF |
| Wiring of `clk_a` and `clk_b` | 30.30 and 29.98 fF |

The phases carry 14.06 fF on average with a spread of 0.48 fF (3.4% of the mean). The front end's replica stages carry the same 14.0 fF as a capacitor, since they stay schematic. About 6 fF of each phase is coupling to other phases, mostly to the two neighbouring tracks and, inside the stage, to the complement through the keepers.

On the extracted core, the ring core's `trim` bench (bias core, trim DAC, line filters and front end as schematics) gives these steps in `signoff run signoff/ring_core.toml` of the fresh-clone CI run of 7c45f2c:

| Corner | Code | Step (ps) | Start delay (ps) | First round |
|---|---|---|---|---|
| tt | 9 | 202.82 | -22.10 | 1.100 |
| ss_cold | 22 | 204.32 | -5.25 | 1.041 |
| ff_hot | 12 | 202.43 | -64.59 | 1.107 |

Before the buffer's first-stage pfet was widened from 0.84 to 1.68 um the same bench chose codes 7, 17 and 10 (commit 6988cc4); the wider gate on every phase costs two to five codes, and spare codes remain on both sides at every corner. signoff counts this row as met on the schematic only, because the bench also needs blocks that are not drawn (see `signoff/pending`).

## Where the wiring is

Each leaf view in `build/layout` of commit 6988cc4 was also extracted on its own in Magic, with the settings of the signoff extraction (`ext2spice cthresh 0`, no resistance); the leaves were not extracted again after the buffer's first stage and the latch changed. A phase net carried:

| Part | Per phase (fF) |
|---|---|
| stage output, inside `delay_cell` | 4.06 |
| next stage's input, inside `delay_cell` | 1.69 |
| buffer input, inside `phase_buffer` | 0.87 |
| channel track, stubs and the coupling around them | 7.4 |

A `mid` net carries 2.49 fF inside the buffer, 2.31 and 2.13 fF in the positive and negative latch inputs, and about 1.9 fF in its run.

The channel is now the larger part. A track costs about 0.084 fF per um with neighbours on both sides (the fault below), so the 46.5 um of two column pitches in every track hold about 4 fF. Stages two by two would halve that span, but the buffers and latches of each stage must then reach the channel between the two ring rows, and no such floorplan was drawn.

## Fault

`tests/faults/layout_long_phase_wire.patch` is a deliberate test bug that applies to the present script with `patch -p1` and draws the p3 track 30 um longer than the others, running on past the right end of the block. A copy with the patch applied passes DRC and LVS, p3 grows from 14.05 to 16.58 fF, and the other seven phases are unchanged.
