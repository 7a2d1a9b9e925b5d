# Flow

The logic (top module `tailtimer_logic`) goes from its SystemVerilog through the stock OpenROAD-flow-scripts flow of `$FLOW_HOME` on the platform sky130hd, from synthesis to a routed and extracted block. The flow synthesises the RTL itself with its slang front end, and the cells instantiated by name come through with their names: the twenty cells of the capture chain (`conversion_control.stage[k].gate` and `.delay`), the gate that makes `done` (`conversion_control.done_gate`) and the twenty gates in front of the decoder (`hold[k].gate`). `flow/run.sh` runs the flow out of tree in `build/flow/orfs` on two cores and collects what the other benches need:

| File in `build/flow/` | Contents |
|---|---|
| `tailtimer_logic.v` | final gate netlist, after the repairs of placement, tree and routing, without fill and tap cells |
| `tailtimer_logic.spef` | parasitics extracted by OpenRCX from the routed block |
| `tailtimer_logic_slow.sdf`, `_fast.sdf`, `_typical.sdf` | delays at ss_n40C_1v60, ff_n40C_1v95 and tt_025C_1v80, each written by OpenSTA in a session of its own |
| `route.log`, `route_drc.rpt` | the detailed router's log and its DRC report of the final design |
| `orfs/results/sky130hd/tailtimer_logic/base/` | the flow's own results, `6_final.odb` and `6_final.gds` among them |

`make flow` runs the script when the RTL or anything in `flow/` has changed. ORFS does not track its hook scripts, so every run starts from an empty work folder.

## Configuration

`flow/config.mk` keeps to the platform's defaults except for the settings below.

| Setting | Value | Why |
|---|---|---|
| `CORNERS` | `slow fast`, ss_n40C_1v60 and ff_n40C_1v95 | the flow repairs at both sign-off corners, with a margin of 0.1 ns for setup and hold |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 35 %, 0.55 | 327 cells and 2992 um2 on a die of 84.4 um square |
| `PRE_FLOORPLAN_TCL` | `flow/keep_chain.tcl` | `set_dont_touch` on the chain, so that no step resizes or removes its cells |
| `CTS_ARGS` | a tree on `q[7]` alone, from clkbuf_2 and clkbuf_4 | see below |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the repair after the tree reads the SDC again, because the tree adds buffers and cloned inverters between `q[7]` and the decoder where the clock must stop, then legalises |
| `PLATFORM_TCL` | `flow/session.tcl` | turns off OpenSTA's inferred clock-gating checks in every step |
| `PRE_DETAIL_PLACE_TCL`, `PRE_CTS_TCL`, `PRE_GLOBAL_ROUTE_TCL` | `flow/padding.tcl` | pads the tie cell by one site on each side, because conb_1 next to some cells breaks npc.2 in the GDS |

The tree builder follows a clock through any gate, so by default it built trees inside the decoder, which reads `q[7]` as data, and a tree of three levels on `capture`. That tree put the code register's clock 1.5 ns behind the `ready` flop's clock at the slow corner, and the `valid` bit missed the `ready` flop. The tree is therefore built on `q[7]` alone, and the chain drives the twelve registers of `capture` directly.

The inferred gating checks are off because the logic gates its own clock on purpose. `done` is `stop_q` and the latch outputs, which settle only after Stop has risen, and `arm` gates every stage of the chain.

With the decoder's input gates on this die the detailed router needs 27 iterations before its violations reach 0 (6 remain up to the 26th). The run ends clean, and the bench checks the final count, but a tighter die would leave little room.

## Constraints

`flow/tailtimer_logic.sdc` times one conversion on three clocks, all with the period of one count of the outer counter (128 ring steps of 196 ps, 25.088 ns).

| Clock | Source | Edge that matters |
|---|---|---|
| `wrap` | port `q[7]` | the fall, which clocks the outer counter |
| `stop` | port `stop_q` | the rise, 0.3 ns (1.5 ring steps) ahead of a `wrap` fall |
| `host` | virtual | `arm` and `enable` change 20 ns after the `stop` rise |

`stop` reaches the code register, `valid` and `ready` through `done` and the ten stages of the chain, so the chain's delay is the clock latency of those registers. Clocks are propagated from the start of the flow for that reason. There are no generated clocks on the taps or on `ready`, because with several corners loaded in one session OpenSTA gave a generated clock the latency of the fast corner against data at the slow one.

| Ports | Constraint |
|---|---|
| `lp`, `ln` | input delay 0 to 1.0 ns after the `stop` rise (every latch decided within 1 ns) |
| `q`, `h`, `g` | input delay 0 to 0.3 ns after the `stop` rise (the ring freezes within 1.5 steps) |
| `arm`, `enable` | input delay 0 on `host` |
| `armed` | settled 1 ns before the next `stop` rise |
| `ovf` | settled before the next `wrap` fall |
| `code`, `ready` | at the pins before `host` releases `arm` |
| `code` against `ready` | `set_data_check` with a setup of 0, so every code bit is at its pin before `ready` rises there |

The exceptions are few. Every path from `stop` to `stop` has a setup multicycle of 0, so the data of the latches and counters, `valid` into the `ready` flop and the code against `ready` are all timed on one Stop edge. The fall of `wrap` to `stop` also has a setup multicycle of 0, which times the outer counter's last count, 0.3 ns after Stop, against `capture` (the race of the design review). Hold from `wrap` to `stop` is false, because the ring is frozen once Stop has passed and no count follows a capture before the next arm. `set_sense -stop_propagation` stops `wrap` at the decoder's inputs, so that the decoder is timed and repaired as data. It also stops `stop` at the `done` pins of the decoder's input gates, so the decoder is timed from `done` as data and not as a clock network. Paths launched by the fall of `stop` are false, because `stop_q` falls only while `arm` is high and clears every register that `done` reaches. The 5 % derate (`set_timing_derate -early 0.95 -late 1.05`) is part of the SDC, so the flow repairs against it.

The arm window is a property of this periodic model. Its release 20 ns after Stop comes after `ready` at both corners and leaves about 5 ns of recovery to the next count, far less than the host leaves in use.

## Timing bench

`benches/flow.py` (bench `flow`) reads the outputs of `make flow` and fails when they are missing. It never runs the flow. It checks that every stage of the chain is still its kit cell, takes the final violation count from the router's log and checks it against the DRC report, then runs OpenSTA (`sta`) once for each corner with the netlist, the SPEF, the SDC and the 5 % derate. One corner in a session keeps latencies from mixing corners. The fast corner is ff_n40C_1v95, because its cells are faster than at ff_100C_1v95, which shortens the chain against the decoder and is the worse case for hold: at ff_100C_1v95 the same netlist gave 0.459 ns setup and 0.196 ns hold slack.

The bench fails on a missing report, an unparsed line, a warning of `check_setup` (unconstrained endpoints, missing input delays, unclocked registers, loops), and on any of the path families below that is not timed or does not show its relation.

| Family | Check | Slow | Fast |
|---|---|---|---|
| outer counter | setup on `wrap` | 23.473 | 24.666 |
| outer counter | hold on `wrap` | 0.586 | 0.185 |
| `lp`, `ln` to the code register | setup on `stop` | 0.652 | 0.349 |
| `q`, `h`, `g` to the code register | setup on `stop` | 4.703 | 1.859 |
| outer counter to the code register | setup, `wrap` fall to `stop` | 4.034 | 1.677 |
| `valid` to the `ready` flop | setup on `stop` | 1.061 | 0.495 |
| `code` before `ready` at the pins | data check | 1.979 | 0.727 |
| `arm` to the outer counter | recovery | 5.558 | 5.409 |
| `arm` to the code register and `ready` | recovery | 14.896 | 8.539 |
| `arm` to the outer counter | removal | 18.017 | 19.271 |
| `arm` to the code register and `ready` | removal | 5.939 | 15.115 |

All slacks are in ns. The figures below are from `make flow` followed by `signoff sim signoff/tailtimer.toml flow`, run on 2026-12-23. The flow took about 1 min 50 s and the bench about 1.5 s.

| Figure | Value | Unit |
|---|---|---|
| `route_violations` | 0 | violations |
| `setup_slack_slow_ns` | 0.6516 | ns |
| `hold_slack_slow_ns` | 0.5863 | ns |
| `setup_slack_fast_ns` | 0.3488 | ns |
| `hold_slack_fast_ns` | 0.1845 | ns |
| `ready_after_stop_slow_ns` | 15.502 | ns |
| `ready_after_stop_fast_ns` | 5.422 | ns |

The tightest path at both corners runs from the last latch through `done`, the decoder's input gates and the decoder into the code register. Its input delay lets the latch decide 1 ns after the `stop` rise, while the clock of the code register is timed through `done` from `stop_q` alone, so the check misses that a late latch also delays `capture` by as much, and the real slack is larger. The decoder settles only after `done` since its inputs are held until then (see Logic, Decoder). The next is `valid` into the `ready` flop, which has two chain stages less the clock-to-output delay of `valid`. `ready_after_stop` is the late arrival of `ready` at its pin after the `stop_q` edge, through `done`, the chain and the `ready` flop, with the 5 % derate. The latch decisions add to it when they come after `stop_q`.

## Power

The flow bench gives no power figure. The logic's power comes from the `power` bench, which runs OpenSTA on this netlist with the switching of a simulated conversion (see Benches, Power by block).
