# Capture margin over the decoder

The first decoder counted the ones of each Johnson state, then added or subtracted 1 on the binary coarse count. OpenSTA on the unplaced gate netlist with the ss_n40C_1v60 Liberty (100 ps input slew, 5 fF output load, no wires) put the longest path into the code register at 6.8 ns, through the ones count of the inner state, the parity test and an 8-bit increment. A seven-stage chain gives `capture` about 9 ns after the last latch output there, well short of twice the settling.

The decoder now decodes Johnson states as thermometer codes and forms the count one up and one down as shifted Johnson states, so all three decode in parallel with the fine code. The same run gives 4.5 ns, and the chain has eight stages to `capture` (10.5 ns at the shortest) and two more to the `ready` clock (15.0 ns at the longest). The sweep testbench `tests/logic/decoder_sweep_tb.sv` shows that the new decoder gives the same codes as the ones-count definition over every counter state, every fine code and every single latch error at the neighbouring crossings.
