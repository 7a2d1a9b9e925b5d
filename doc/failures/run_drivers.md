# Slow release and freeze through the run gate

In the first front end, `run_b` came from a `nand2_1` and `run` from an `inv_2`. The gate switches of the four ring stages load `run` with about 30 fF and `run_b` with about 55 fF, so in a private run of the core at typical with a stand-in bias the ring started 475 ps after `start_q` and froze 565 ps after the second replica stage. The freeze then lagged the sample by about two steps, and the zero offset went negative.

The gate is now a `nand2_2` (later `nand3_2`, with `enable`) that drives two strong inverters, `inv_4` for `run` and `inv_8` for `run_b`, with one `inv_2` ahead of the second. The same run gave 140 ps from `start_q` to `run`, and the freeze followed the sample by about 0.9 step.
