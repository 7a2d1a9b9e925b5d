# Drawn ring core left behind its schematics

After the stage was resized and the latches moved onto the buffers' first stages, the drawn ring core was still the earlier floorplan. Its delay cell had the earlier devices (starving pfets at 10/1.5 um in one finger, M2 at 8/0.35 um, the p keeper on `psp`), the phase buffer had no `mid` pin, and the core had no `sample` port, so the core could not be extracted and LVS stopped. The whole circuit simulated the LVS schematic with 14.7 fF of estimated wiring on every ring node and 9.3 fF on every `mid`. With the old drawn delay cell extracted and placed in the ring at tt, the step was 1282.7 ps at trim code 0 and 505.4 ps at code 31, so a chip made from that layout would not have trimmed.

## Cause

The leaves were drawn from a table of device sizes in the layout script, and resizing `cells/delay_cell.sch` did not touch that table. Nothing in CI built the layout against the schematic until the LVS of the whole core, and that LVS was already listed as open for the floorplan change, so the stale leaves went unnoticed.

## Fix

The delay cell was drawn again in its own script (`layout/delay_cell.tcl`) from the present schematic, with the keepers across the axis next to the output drains and all four phase pins within 2.5 um of the axis. Its output carries 4.06 fF of wiring and its input 1.69 fF, against 6.0 and 2.1 fF in the earlier cell. The phase buffer got its `mid` pin, a clock copy leaf was added, and the core was drawn again with each column's buffers on its centre line and the latches below a `mid` channel.

With a first cut of the new cell (4.63 fF on its output) and every buffer k on the left of its column, the phases carried 14.39 to 15.56 fF on 53.81 um tracks. Swapping the buffer sides in the two columns whose links run two columns on shortened the tracks to 50.00 um (14.03 to 15.05 fF), the finished cell brought the phases to 13.54 to 14.50 fF, and starting the channel at p4 cut the spread from 0.96 to 0.48 fF. The core is DRC clean and LVS matched, its phases carry 13.75 to 14.23 fF, and the trim on the extraction gives 201.93, 204.22 and 203.26 ps at tt, ss_cold and ff_hot (`signoff run signoff/ring_core.toml`, see the ring core layout notes).
