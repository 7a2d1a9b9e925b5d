# Model bench stopped on the extracted core

In `signoff run signoff/tailtimer.toml` on commit 6988cc4, the first run of the model bench on the extracted core, most mismatch samples gave no value. tt sample 3 and ss_cold samples 1 to 7 stopped with "the drift time constant sits at the end of its range (2.000e-11 s)", and tt sample 4 with "latch 4: 2 outputs fell after its clock, expected one". After the first fix, the model's latch bench at ss_cold found five flips at the end of its 400 ps search range.

## Cause

The extracted ring starts a few ps ahead of the line through its settled rises (start delay -18.54, -3.31 and -64.42 ps at tt, ss_cold and ff_hot). Its first-round events then sit on that line, so only the release point carries an error, and the drift fit wanted a time constant shorter than its range. A latch whose pair crosses at its flip instant can let both outputs through half supply before one wins. At ss_cold the extracted latch clock is slower, and the latches flip more than 400 ps after the clock edge.

## Fix

The fit takes the shortest time constant at the short end, since every shorter one gives the same model, and still fails at the long end. A latch at its own crossing may have two falling outputs, and anywhere else that still fails. The flip search spans 700 ps (commit 0e7cc1c, with tests). In the fresh-clone CI run of 0e7cc1c, ss_cold samples 5, 7 and 8 still stopped, with "0 outputs fell after its clock": a latch of the block run had not decided by the end of the run. That is not mended and stands in the open items under inl and monotonic.
