# Logic outputs lost in d_cosim with real cell delays

With the routed netlist and its SDF in the d_cosim image, the smoke bench at ff_hot read `code` = 2 after `arm`, where the logic had cleared it. The same image in plain Icarus cleared every bit. The fast SDF spreads the clear of the code register over 1 to 4 ps, and d_cosim drops an output change that comes within its own output delay (10 ps) of the next one, so `code[1]` never fell in ngspice. A shorter d_cosim delay (1 or 3 ps) stopped the whole circuit with "time reversal in Icarus Shim VPI" at 14.3 ns.

The wrapper `rtl/cosim_wrapper.sv` now passes the outputs to d_cosim on a 20 ps grid, which keeps any two output changes at least one grid step apart. It adds 0 to 20 ps to every output, and the smoke bench then gave 0 failures at the three corners.

The real delays also moved `ready` to about 9 ns after Stop at tt and 18 ns at ss_cold, so the whole-circuit benches now read the code 24 ns after Stop instead of 8 ns. With the conversions that much further apart, the code error against the interval at ff_hot grew from 1.56 to 1.84 steps and the wrap error from 1.26 to 2.08 steps with the same analog circuit (fresh-clone CI runs of 0326686 and b8adb39), which is the dependence on the conversions before it that `signoff/pending` lists as `conversion_history`.
