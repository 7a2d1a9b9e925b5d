# Logic

The logic turns the frozen state of the ring, the latches and the inner counter into the 11-bit code. It holds the outer Johnson counter, the decoder and the conversion control, all in SystemVerilog under `rtl/`, synthesised to sky130_fd_sc_hd by `make rtl`. The top module is `tailtimer_logic`. In the whole circuit its gate netlist runs in Icarus inside ngspice through d_cosim, and `spice/logic.spice` holds the bridges and the d_cosim instance as the subcircuit `logic`.

## Ports

| Port | Dir | Function |
|---|---|---|
| `arm` | in | high clears every flop and the capture chain |
| `enable` | in | gates `armed` |
| `stop_q` | in | Stop capture flop, which also clocks the latches |
| `lp[7:0]`, `ln[7:0]` | in | latch outputs, both high while precharged |
| `q[7:0]` | in | inner Johnson counter |
| `h` | in | half-period bit, toggled by P4 |
| `armed` | out | `enable & ~arm`, the D input of the Start and Stop capture flops |
| `ovf` | out | outer counter wrapped, held until the next arm. It sets the Stop flop |
| `ready` | out | `code` is valid |
| `code[10:0]` | out | result, 0 while `arm` is high |

## Outer counter

The outer counter is an 8-stage Johnson counter clocked by the falling edge of `q[7]`. That edge comes only with the inner wrap from 15 to 0, so the outer count moves once per 16 inner counts. Its own wrap from 15 to 0 sets `ovf`.

## Decoder

Latch k decided 1 (Lk) when its `ln` fell, which means phase k was above phase k+4 at the sample. The fine code comes from L0 to L3 as a 4-bit Johnson code: with L0 = 1 it is the number of ones less 1 (1100 gives 1), and with L0 = 0 it is 7 less the number of ones (0011 gives 5). Normally L(k+4) is the complement of Lk. When a pair decided alike, the pair sat on its crossing, and we read the earlier of the two neighbouring codes. For pairs 1 to 3 that means the bit takes the complement of L0, and for pair 0 it takes L2, whose own crossings are two steps away from both crossings of pair 0. For example 1100 0001 (L0 to L7) has pair 2 alike and reads as fine 1, not 2.

The inner and outer states decode as the number of ones when the last stage is 0, and as 16 less the number of ones when it is 1. Near the P0 edge the inner count can be one behind (the edge had not yet clocked the counter at the sample) or one ahead (the edge came after the sample but before the freeze). `h` toggles on every P4 rise from 0, so it equals the parity of the true count N for fine codes 0 to 3 and its complement for 4 to 7.

| Fine code | Correction of `16*outer + inner` |
|---|---|
| 0, 1 | add 1 if the inner parity differs from `h` |
| 2 to 5 | none |
| 6, 7 | subtract 1 if the inner parity equals `h` |

The correction carries and borrows through the outer count, so inner 15 with outer 3 at fine 0 becomes a coarse count of 64. It never borrows below 0, because a negative count can only mean that `h` is wrong. A carry past 255 or `ovf` gives 2047. A Stop before Start reads the preset state (fine 0, both counts 0, `h` low) and gives 0.

The gates take a shorter route to the same result. The counts one up and one down are formed as Johnson states (a shift, with the carry or borrow into the outer state when the inner state is 15 or 0), and all three are decoded in parallel with the fine code, which then selects one. Johnson states are decoded as thermometer codes, which equals the count of ones for every legal state.

## Conversion control

`done` is `stop_q` and, for every latch, exactly one of `lp` and `ln` low. It passes a chain of ten stages, each a `sky130_fd_sc_hd__and2b_1` with `arm` on its inverted input followed by a `sky130_fd_sc_hd__dlygate4sd3_1`. The cells are instantiated by name and kept. Because every stage is gated, an arm pulse of at least one stage delay empties the whole chain, and a `done` edge left over from the last conversion cannot raise a false `ready`. The output of stage 8 is `capture`, which registers the decoded code. The output of stage 10 clocks the `ready` flop, whose D is a valid bit set on `capture`, so the flow can time `code` against `ready`.

`capture` must come at least twice the settling time after `done`. The settling is the longest path into the code register, from the last latch, from the last inner edge or through the outer counter. OpenSTA on the unplaced netlist (100 ps input slew, 5 fF output load, no wires) gives the figures below.

| Liberty corner | ss, 1.60 V, -40 C | tt, 1.80 V, 25 C | ff, 1.95 V, 100 C |
|---|---|---|---|
| settling into the code register | 4.5 ns | 1.9 ns | 1.2 ns |
| latch output to `capture`, shortest | 10.5 ns | 5.4 ns | 3.8 ns |
| latch output to the `ready` clock, longest | 15.0 ns | 7.2 ns | 4.9 ns |

The flow's timing with wires and its own corners replaces these figures.

## d_cosim

`make rtl` writes the gate netlist `build/rtl/tailtimer_logic.v`, a second netlist `build/rtl/tailtimer_cosim.v` with the one-vector wrapper `tailtimer_cosim` around the same gates, and the Icarus image `build/rtl/tailtimer_logic.vvp`. The image uses the kit's functional cell models, which have no delay. The delay cell is the exception: `rtl/cosim_cells.sv` gives it the typical Liberty delay of 510 ps at every corner, because with zero delay `capture` would rise in the same time step as the last latch output and race the decoder.

| `digital_in` bits | Signal | `digital_out` bits | Signal |
|---|---|---|---|
| 0 | `arm` | 0 | `armed` |
| 1 | `enable` | 1 | `ovf` |
| 2 | `stop_q` | 2 | `ready` |
| 10:3 | `lp[7:0]` | 13:3 | `code[10:0]` |
| 18:11 | `ln[7:0]` | | |
| 26:19 | `q[7:0]` | | |
| 27 | `h` | | |

The ngspice shim gives the first node of a d_cosim vector the top bit, so the instance in `spice/logic.spice` lists both vectors from the top bit down. Every bridge and the d_cosim output have 10 ps delays. The input bridges switch at one threshold, half the supply (`{0.5*vdd}`), because an adc_bridge reads anything between its two thresholds as unknown, and Verilog takes a change to or from unknown as an edge on a clock. The output bridges swing from 0 to `{vdd}`. Each input carries 4 fF for the buffer that the flow puts on every input port and its wire, because the unbuffered netlist would load `q[7]` with about 64 fF.

The image is named `$ROOT/build/rtl/tailtimer_logic.vvp`. signoff replaces `$ROOT` in a deck and in the files that it includes. A command bench that writes its own deck must do the same, and relative to its run folder, because ngspice lowercases the path before Icarus opens it. When the image is missing, Icarus prints that it cannot open the file, and ngspice then either hangs or finishes without an error with the logic outputs stuck at 0, so such a bench must check for the image itself.

## Tests

`pytest tests/test_logic.py` runs the known-answer testbench `tests/logic/decoder_tb.sv` on the decoder RTL and fails on any mismatch or unknown output. It runs the sweep `tests/logic/decoder_sweep_tb.sv`, which holds the decoder to its arithmetic definition over every counter state, every fine code and every single latch error at the crossings next to it. It also checks in the gate netlist that the chain has its ten gated stages, that every code bit is registered on `capture` and that `ready` comes from a flop on the last stage. `benches/logic_smoke.sp` drives the `logic` subcircuit from PWL sources through four conversions (codes 299, 167 with a boundary on pair 0 and the inner count one ahead, 2047 on overflow, and 0 for a Stop before Start) and prints `failures`.
