# Ring core layout

The ring core (`ring_core`) is the one drawn block of the converter. It holds the four delay stages of the ring, the eight phase buffers, the eight StrongARM latches and the two kit inverters that clock them. It is drawn by the Magic Tcl script `layout/ring_core.tcl`, which takes its leaf cells from `layout/leaves.tcl` and writes `build/layout/ring_core.gds` and the `.mag` views next to it. Nothing it writes is committed. The `ring_core` configuration simulates the extracted core in its `trim` bench. The whole-circuit benches still take `spice/ring_core.spice`, the LVS schematic, because the drawn core is outside its trim range (see Results).

![Ring core layout](plots/ring_core.png)

## Floorplan

The block is built in columns. Stage k drives exactly pk and pk+4, and latches k and k+4 and buffers k and k+4 load exactly that pair, so each column holds one stage with its two latches and two buffers below it. The only phase wires that leave a column are the links from a stage's outputs to the next stage's inputs. The stages stand in the folded order 1, 2, 4, 3, so that every link spans one or two columns and the crossed wrap from stage 4 to stage 1 is no longer than the others. Every phase track is drawn to the length of the longest one, so the one-column links carry the same wire as the two-column links.

The block is 143 um by 52 um, built in rows from the bottom:

| Row | Contents | Pitch |
|---|---|---|
| clock drivers | two `sky130_fd_sc_hd__clkinv_4` between two well taps | kit rows |
| clock channel | metal2 tracks `sample_b`, `vss`, `clk_b`, `clk_a` | 0.7 um |
| phase buffers (flipped) | dummy, then buffers k and k+4 of each column, dummy | 11.63 um |
| latches | dummy, then latches k and k+4 of each column, dummy | 11.63 um |
| phase channel | `vdd` shield, a free track, p0 to p7, a free track, `vss` shield, all metal2 | 1.2 um |
| ring | dummy, stages 1, 2, 4, 3, dummy | 23.26 um |

The latches sit next to the phase channel and the buffers below them. A latch has two phase inputs and a buffer one, so in this order only the buffer's stub crosses a row of cells on its way to the channel. A column is two latch slots wide, and the stage is widened to that pitch by moving its two halves, with the axis between them, away from the starving devices at the cell edges. A `vss` spine on the left and a `vdd` spine on the right, both metal1, collect the rails of every row and the two shields.

Each leaf is drawn once and placed as identical instances. Inside a leaf the n devices hang below a gate lane and the p devices stand above it, each device a diffusion island with its gates contacted on the lane side. The six ring-wide nets (`run`, `run_b`, `preset`, `preset_b`, `vbn`, `vbp`) run on full-width lane tracks, so the stages join them by abutment.

## Phase wiring

Each phase is one metal2 track in the phase channel, as long as every other (58.96 um with the present cells), starting at its own first stub. A track that would run past the end of the channel is extended to the left instead. Each load drops to its own track through one metal3 stub and one via2, and a stub runs only from its cell to its own track. The stage stubs come from above and the latch and buffer stubs from below, and every phase has two of the first and three of the second. The script places the ring row at the offset that gives the shortest phase tracks while keeping every pair of stubs at least 0.8 um apart, and it stops with an error if no offset does.

The tracks are stacked p0 to p7 from the top, so every phase lies between the phases one step before and one step after it. No phase runs next to its complement, which switches at the same instant in the opposite direction. The two edge phases (p0 and p7) have a free track and then a shield on their outer side. Without the free track the full-length shields gave them about 2.5 fF more than the others, since a neighbouring phase track only overlaps part of their length.

Inside the cells the phase nets are kept short in these ways:

- In the stage, the n and p gates of each inverter input and of each cross-coupled keeper pair are joined by one poly line across the gate lane, with one jog, and contacted once at their lane track. Metal1 risers from both sides of the lane are not needed, and the input stub stays on its own short lane segment.
- The two output lanes of the stage (`outp`, `outn`) have `preset_b` between them, which rests while the ring runs, and the input lanes lie between `run` and `run_b`.
- The input stub of the stage sits 1.7 um from its output stub, above the p switch device rather than next to the output.
- The starving nfets (M6, M18) are drawn in two fingers of 2 um, which makes the n band 2 um shorter. Every stage stub crosses that band.
- The latch input pins sit 3.3 um either side of the latch axis, clear of the p devices, so the stubs of pk and pk+4 from one latch no longer run side by side.
- The buffer input joins its two gates with the same poly line as the stage.

## Matching

- The stages are identical instances in one row with one orientation, and a dummy stage closes each end, so every stage has a stage on both sides.
- Each stage is drawn as two mirror images about its axis, with the output side of `outp` on the left and that of `outn` on the right, so the stage adds no skew between pk and pk+4. The only devices that differ between the halves are the two preset devices and their dummies (a device of the same size with its gate on a rail), which sit at mirrored places.
- Each phase node carries exactly one positive latch input, one negative latch input, one buffer, one stage input and one stage output, each through one stub and one via.
- The latches are identical instances in one row with a dummy at each end, and so are the buffers. The latch input pair is one common-centroid quad (inp, inn, inn, inp) on two islands that share the tail, and every other latch device has its mirror image across the latch axis.
- `clk_a` and `clk_b` both run the full length of the latch row, and every latch reaches its clock through the same stub and via.

Note that the output lanes of a stage are not exact mirror images, since a lane track has one height for both halves. `outp` lies between `run_b` and `preset_b`, and `outn` between `preset_b` and the `run_local` lane. Extracted on its own, the stage gives its two outputs 6.01 and 6.02 fF.

The dummies are tied so that they draw no current. A dummy stage has `inp` on `vss` and `inn` on `vdd` and shares the ring-wide nets, a dummy latch has its clock and inputs on `vss`, and a dummy buffer has its input on `vss`. The dummy stubs drop to the two shields. `spice/ring_core.spice` carries the same instances with the same ties.

## Ports

Every port is labelled on metal in the top cell, and so are the internal latch clocks `clk_a` and `clk_b`, which the benches probe.

| Ports | Label on |
|---|---|
| `run`, `run_b`, `preset`, `preset_b`, `vbn`, `vbp` | lane tracks of stage 1 (metal2) |
| `p0` to `p7` | phase tracks (metal2) |
| `sample_b`, `clk_a`, `clk_b` | clock channel (metal2) |
| `clk0`, `clk4` | output track of buffers 0 and 4 (metal2) |
| `lp0` to `lp7`, `ln0` to `ln7` | output tracks of the latches (metal2) |
| `vdd`, `vss` | spines (metal1) |

## Rebuilding

`make layout` runs the script in Magic (`make all` depends on it), and `make layout-plot` redraws the plot above with KLayout. Every device of `delay_cell` (W, L and drawn fingers of M1 to M30) is set in the table at the top of `layout/leaves.tcl`, and a resize must be made in `cells/delay_cell.sch` too, since LVS compares the two. The script stops with an error if a device of the `outn` half differs from its mirror image on the `outp` half, or if devices drawn on one diffusion (M2 and M25, M5 and M26, M7, M9 and M12, M8, M10 and M11) differ in width. Only the starving devices (M1, M6, M13, M18) can be drawn in more than one finger. The drawn fingers are not in the schematic, and netgen merges them into one device for LVS.

Magic's DRC does not see two metal1 risers of different nets that overlap, since it merges them into one shape, so only LVS finds such a short. A lane is reached from the n side by a riser going up and from the p side by one coming down. Where an n gate and a p gate stand within 0.4 um of each other, the n gate's lane must therefore lie below the p gate's lane. Two lane orders tried here broke that rule and failed LVS, and the first of them was DRC clean.

An earlier check of a resize, with every width of `delay_cell` 1.5 times larger and the starving devices in two fingers, passed DRC and LVS on the floorplan before the present one (7476 um^2, 26.91 to 28.21 fF per phase). It was not repeated on the present script.

## Results

The figures below come from the present script, with these commands:

    make layout
    signoff run signoff/ring_core.toml --only drc,lvs,pex
    signoff extract signoff/ring_core.toml ring_core

The wiring of each phase is the sum of every capacitor on that net in `build/extracted/ring_core.spice`, coupling included.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS, Magic and netgen | match |
| Area (`ring_core.area_um2`) | 7504.9 um^2 |
| Wiring capacitance, whole block (`ring_core.wiring_fF`) | 1003.3 fF |
| Wiring capacitance of p0 to p7 | 23.45, 23.32, 23.52, 22.63, 23.05, 23.14, 23.07, 22.69 fF |
| Coupling of p0, p1, p2, p3 to their complements | 1.34, 1.40, 1.38, 1.62 fF |

The mean is 23.11 fF and the spread 0.89 fF (3.9% of the mean). That is 14% less than the 26.88 fF of the first column floorplan, and the coupling to the complement fell from about 6 fF to 1.3 to 1.6 fF. With this wiring the ring core's `trim` bench stops at code 31, the top of the trim, with 623.1 ps at tt, 639.2 ps at ss_cold and 706.8 ps at ff_hot (fresh-clone CI run of commit 0326686), so no trim code reaches the step. The design failure note "Drawn phase wiring puts the ring far outside its trim range" has the sizing study behind that.

The changes were made one after another, each measured with the commands above:

| Change | Mean (fF) | Spread (fF) | Complement (fF) | Area (um^2) |
|---|---|---|---|---|
| First column floorplan, tracks p0, p4, p1, p5, p2, p6, p3, p7 | 26.88 | 1.31 | 5.84 to 6.15 | 7190.2 |
| Tracks p0 to p7 | 26.33 | 2.14 | 3.03 to 3.31 | 7190.2 |
| Stage lanes reordered | 26.49 | 1.90 | 2.51 to 2.79 | 7190.2 |
| Stage input stub moved, ring offset for the shortest tracks | 25.97 | 2.67 | 2.53 to 3.00 | 7190.2 |
| Latch input pins 2.8 um off the axis | 25.98 | 2.61 | 1.57 to 1.82 | 7190.2 |
| Buffers below the latches | 25.00 | 2.61 | 1.49 to 1.74 | 7190.2 |
| Stubs at least 0.8 um apart (0.64 um before) | 24.69 | 2.07 | 1.42 to 1.73 | 7190.2 |
| Free track between each shield and its edge phase | 24.77 | 1.12 | 1.46 to 1.77 | 7476.3 |
| Poly lines for the stage inverter inputs and keeper gates | 23.74 | 1.12 | 1.36 to 1.68 | 7476.3 |
| M6 and M18 in two fingers | 23.37 | 1.11 | 1.34 to 1.65 | 7190.2 |
| Latch input pins 3.3 um off the axis | 23.22 | 1.13 | 1.32 to 1.63 | 7190.2 |
| Poly line for the buffer input | 23.15 | 1.12 | 1.32 to 1.63 | 7190.2 |
| Channel pitch 1.2 um instead of 1.0 um (present script) | 23.11 | 0.89 | 1.34 to 1.62 | 7504.9 |

These were tried and not kept, because they gave nothing or made the wiring worse:

| Variant | Result |
|---|---|
| A shield between every two phase tracks (17 tracks) | mean 29.75 fF |
| Channel pitch 1.6 um, 1.3 um or 0.8 um instead of 1.0 um | mean 26.40, 23.22 and 23.56 fF against 26.33, 23.22 and 23.22 fF at 1.0 um (1.3 um gives about the same mean and spread as 1.2 um, for 7662 um^2) |
| Stubs at least 0.7 um apart, or 0.9 um or more | 0.7 um gives the same figures as 0.8 um, and no ring offset keeps them 0.9 um apart |
| Latch input pins 3.6 um off the axis | mean 24.01 fF, as the tracks grow to 63.4 um |
| Phase tracks in metal4 over metal3 stubs | mean 26.58 fF against 24.77 fF in metal2 |
| Free lane tracks on both sides of each stage output lane | 6.81 fF on the output inside the stage against 6.91 fF |
| Output drains joined in local interconnect instead of band tracks | 5.91 fF on the output inside the stage against 6.02 fF, and DRC errors |
| Latch slot 10.9 um instead of 11.63 um | mean 0.13 fF lower, and DRC errors |

## Where the wiring is

Each leaf view in `build/layout` was also extracted on its own in Magic, outside signoff but with the settings of its extraction (`ext2spice cthresh 0`, no resistance), and so was the top cell with its leaves left out. The phase net then carries:

| Part | Per phase (fF) |
|---|---|
| stage output, inside `delay_cell` | 6.0 |
| stage input, inside `delay_cell` | 2.1 |
| positive and negative latch inputs, inside `sa_latch` | 2.31 and 2.13 |
| buffer input, inside `phase_buffer` | 0.87 |
| channel track and stubs, top cell alone | 9.4 to 10.3 |

The cells hold 13.4 fF of every phase, and their drawing style sets most of it. The stage output is a metal3 vertical through both bands and the lane, metal2 band tracks joining drain columns of separate islands, and a lane segment of about 5 um that crosses the axis to the other half's keeper. The latch input lanes are long because they must get past the five metal3 verticals that join the latch's own nets across its bands.

A shorter column pitch does not pay much here. The p3 track of the test patch below, 30 um longer and with no neighbour along the extra length, adds 2.53 fF (0.084 fF per um), and a 3.7 um shorter track on all eight phases saved only 0.13 fF. Stacking the latches of a column would bring the pitch down only to the stage's own width, which is now 21.2 um because of the M6 and M18 fingers. That step was not built.

Reaching 8 fF needs leaves drawn in another style. The stage's output drains must share diffusion and join in local interconnect and metal1 near the lane. The keeper cross-coupling must be reached without a lane segment across the axis. The latch must join its nets across the bands without metal3 verticals, so that its input pins can sit next to the quad. The channel itself, at about 10 fF, also has to shrink, which needs shorter stubs and tracks than the present rows give.

## Trial extraction

The next core takes the latches off the ring. A ring node then carries only its stage's output, the next stage's input and one buffer input, and the first-stage output of each buffer (`mid`) carries the buffer's second stage, the positive input of one latch and the negative input of another. Before the stage is resized against that load, one ring node and one `mid` node were drawn in the style of this core and extracted. `layout/trial.tcl` draws them with the same leaves (it sources `layout/leaves.tcl`, as the core script does) and writes the trial cell, its flat copy and every extraction to `build/layout/trial`.

The trial cell is one column of the new core with a second stage placed at the far end of the longest link. From the top, it contains:

- the ring row, with stage A, whose `outp` is the node, and stage B, whose `inn` ends the link (in one row a third stage stands between them);
- the link channel, five metal2 tracks at 1.2 um, the pitch of the core's phase channel. The link lies on the middle track. The other four tracks run the whole width as stand-ins for the other links, and every other stage pin and buffer input crosses the channel as a metal3 stub, so the node has a neighbour on both sides along its whole length. One row needs five tracks where it is fullest, and the two-by-two trials keep the same channel;
- the two buffers of stage A, flipped, with their inputs right below `outp` and `outn`. The buffer is drawn in a 5 um slot instead of 11.63 um so that both fit under the stage. Their wells must stay 1.27 um apart, so where the outputs are closer than that the buffers step apart and the input stub lands 0.16 um beside the output stub;
- the `mid` channel, one metal2 track at 1.2 um for each `mid` node;
- latches k and k+4, the second one mirrored, so that `mid` of buffer k reaches `inp` of latch k and `inn` of latch k+4 over the same 11.63 um as the complementary `mid` reaches the other two.

The column pitch is two latch slots (23.26 um) as in the core, and the stage is drawn at that width.

### Longest link

With today's stage a link does not span a whole number of pitches, because the pins of the two halves are mirrored. In a stage drawn at 23.26 um, `inp` and `outp` leave at 6.99 and 8.71 um, and `outn` and `inn` at 14.56 and 16.27 um. In one row in the folded order 1, 2, 4, 3, the longest of the eight link wires runs from `outp` of stage 2 to `inn` of stage 3, two columns on, and is 2 x 23.26 + 16.27 - 8.71 = 54.08 um long. With the stages two by two, the longest horizontal wire runs from `outp` to `inn` of the next column (30.82 um). The two-by-two trials draw only that wire. The floorplan must still show that the vertical links, between the two rows, come out no longer.

### What a figure includes

Each figure is the sum of every capacitor on the net in the flat extraction, coupling to every other net included (the stand-ins too). It is wiring only: poly over field, local interconnect and metal. The gate capacitance of every device on the net and the junction capacitance of its drains are carried by the device models (through `ad`, `as`, `pd` and `ps`), so a schematic that adds the figure as a capacitor must still carry its own device capacitance. The split comes from extracting each leaf on its own with the same settings. The cell part is the sum of the leaf figures of the pins on the net, and the link part is the rest, so it also holds the coupling between the wiring inside the cells and whatever lies around them. The 0.21 fF between the buffer input and `mid` inside the buffer is counted in both figures.

### Results

Every figure below comes from `make trial` with the `FLOORPLAN` and `OUTPUTS` given, at commit 9498c32. The extraction is flat and capacitance only, with the settings of the signoff extraction (`ext2spice cthresh 0`, `extract no resistance`), in the kit's default extraction style, which has no process corner. Every drawing has 0 errors in Magic's full rules (the target checks it) and in the kit's KLayout deck (`sky130A_mr.drc` on `build/layout/trial/trial.gds`, one thread).

| Try | `FLOORPLAN`, `OUTPUTS` | Link track (um) | Ring node (fF) | In the cells (fF) | In the link (fF) | `mid` (fF) |
|---|---|---|---|---|---|---|
| 1 | `row`, `edge` | 54.08 | 16.31 | 9.03 | 7.29 | 8.39 |
| 2 | `pairs`, `edge` | 30.82 | 13.68 | 9.03 | 4.66 | 8.39 |
| 3 | `pairs`, `axis` | 29.45 | 13.35 | 8.87 | 4.48 | 8.42 |

The cells hold the stage output (6.04 fF, or 5.90 fF with `axis`), the stage input (2.11 or 2.10 fF) and the buffer input (0.87 fF). The `mid` node holds 6.57 fF in the cells (2.13 fF in the buffer, 2.31 and 2.13 fF in the positive and negative latch inputs) and 1.82 or 1.85 fF in its run, and the complementary `mid` comes out at 8.46 and 8.49 fF. One row with `axis` gives 15.98 fF.

No try reaches 12 fF. The best is try 3, 13.35 fF on the ring node and 8.49 fF on the larger of the two `mid` nodes, with the stages two by two and the stage outputs facing the axis. The design failure note "Trial ring node above its 12 fF budget" gives the reasons.

From tries 1 and 2, the link costs about 0.11 fF per um of track plus about 1.2 fF for its stubs, vias and crossings, which gives the link part for another pitch. In a copy of the script without the four stand-in tracks, try 2 gives 12.56 fF and try 3 12.26 fF. Without the crossing stubs they give 13.30 and 13.02 fF.

The stage part holds only for today's stage drawn at 23.26 um. A resized stage is wider and changes both its own part and the link, so it must be extracted again.

### Stage outputs facing the axis

`delay_cell` takes an `outputs` argument. With `edge`, the core's drawing, each keeper island runs `vdd`, `outp`, `psp`, `hp` from the cell edge towards the axis. With `axis` the island is reversed, so the output column and the output stub sit next to the axis, about 1.5 um nearer the other half's keeper gate, and the `hp` stub takes the old place of the output stub. The lane segment that joins `outp` to that gate shrinks from about 4.7 to 3.0 um. The output's band tracks now run beside those of `hp`, though, so the stage output loses only 0.14 fF, and the longest link is 1.5 um shorter. Drawn at 23.26 um, the `axis` stage has 0 errors in Magic's full rules and matches `cells/delay_cell.sch` in netgen with the kit's setup file. The core does not use it.

## Fault

`tests/faults/layout_long_phase_wire.patch` is a deliberate test bug that applies to the present script with `patch -p1` and draws the p3 track 30 um longer than the others, running on past the right end of the block. A copy with the patch applied passes DRC and LVS, p3 grows from 22.63 to 25.16 fF, and the other seven phases are unchanged. The block's area in that copy is 8983.8 um^2, since the track leaves the old outline.
