# Advance after the sample

The decoder used to trust the inner count at fine codes 2 to 5, subtract one at fine 6 and 7 when the inner parity equalled `h`, and add one at fine 0 and 1 when it differed. Those windows assume that the ring stops within about 1.5 steps of the sample. It does not. `run` falls 0.5 to 1.5 steps after the sample, and the transition in flight then still finishes, so the ring comes to rest 2.5 steps or more after the position that the latches read.

At ff_hot a mid-range conversion read 8 steps above the ring's own count, and of nine conversions 40 ps apart around it, two did, both late in fine code 5. The sample fell 0.42 step into fine 5, `run` fell 1.67 steps later, and the transition in flight finished 408 ps after `run` fell and crossed P0. The inner counter counted once more while the decoder trusted the count at fine 5. At ss_cold a conversion sampled 0.83 step into fine 5 also ran on through P0 and P4 and read right only because that last P0 edge did not clock the counter. A sample late in fine 1 can fail the same way through `h`, whose P4 edge lies 2 to 3 steps later. None of the placed intervals of the project put a Stop there, so no bench saw it.

The fix sets the windows from the measured advance. For a sample in fine f the ring comes to rest between f + A_min and f + 1 + A_max steps into the period, and a counter whose edge lies in that span (with half a step of margin each side) cannot be trusted. Fine 0 to 3 now take the inner count as read, and fine 4 to 7 take the parity from `h` and subtract one when the inner count is ahead. That holds for any advance between 0.5 and 3.5 steps. The `g` wrap correction is unchanged, because it works on the inner count as read. The mixed wrap readings now arise at fine 4 to 7 before the wrap, and the decoder testbenches, the smoke bench and the logic bench were moved there.

The `sweep` bench places Stops 0.1 and 0.9 step into every fine code, in the first inner period and across the first outer increment, measures the advance from the ring state that the latches read, and holds the code error against the ring's own count to one step (row `fine_sweep`). With the new windows it met the row at ss_cold (advance 0.90 to 1.09 step) and in a first run at ff_hot, where the advance is about 2 steps. The runs at tt and a complete one at ff_hot are still to be made (see the logic document, section "Measured advance"). The timed model now lets its counters rest a measured coast past the freeze, so the logic bench exercises the same windows, and it also runs every fine code with the advance at both ends of the budget. A decoder that still trusts the count at fine 4 and 5 fails that bench.
