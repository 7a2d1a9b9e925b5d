# Decoder settling behind the held inputs

Holding the decoder's count inputs until `done` (twenty `and2` cells with `done` on one input) broke the flow twice and then cost the capture margin.

The first run stopped in the repair after the clock tree with `ODB-0370`, an attempt to disconnect pin B of the kept first chain stage. `done` is on the `stop` clock's network, so the clock now ran through the new gates and the decoder to the D pins of the code register, and OpenSTA launched it there from the fall of `stop` as clock used as data, with -9.3 ns of setup slack. The repair then tried to split the loads of `done`, which include the kept stage. The SDC now stops `stop` at the B pins of the gates, so the decoder is timed from `done` as data, and paths launched by the fall of `stop` are false, since `stop_q` falls only while `arm` is high and clears every register that `done` reaches.

The routed design then met timing, but the decoder starts to settle only when `done` rises, while `capture` still follows `done` by a fixed chain. With gates of size 1, `capture` came 1.90 times the settling after `done` at ss_n40C_1v60 (5.45 ns against 10.38 ns), under the factor of 2 that the conversion control keeps. Gates of size 4 on the `nor4_1` that synthesis left for `done` made it worse (1.76), because the flow cannot buffer or resize a driver whose net reaches the kept chain stage. A kept `buf_8` in front of the gates gave 1.90 again, since it adds 0.76 ns of its own.

`done` now comes from a kept `and2_4`, and the gates are `and2_4`. The routed netlist gives 4.82 ns of settling against 10.35 ns to `capture` at ss (2.15 times), 2.46 times at tt and 2.80 times at ff_100C_1v95.
