# Tailtimer

Tailtimer is a time-to-digital converter hard macro for a SPAD time-of-flight sensor on SKY130. One channel turns the interval between a laser-fire Start edge and a photon Stop edge into an 11-bit code with a 200 ps step and more than 400 ns of range. Start releases a four-stage gated ring oscillator from a fixed state, and Stop samples its eight phases in StrongARM latches and then freezes it. The phases give the three fine bits, a TSPC Johnson counter on phase P0 gives the next four, and an outer Johnson counter in standard cells gives the top four. A beta-multiplier bias with a Vgs/R reference and a 5-bit current DAC set the ring's step, which the host trims to 204 ps.

```
 start ──► edge_capture ──start_q──► run gate ──run──┐
                                                      ▼
 stop ───► edge_capture ──stop_q──► replica stages ──► ring (4 delay_cell, 8 phases)
              ▲ set (ovf)              │   │ freeze        │ p0..p7         │ P0, P4 buffered
              │                        │   └──sample──► sampler (8 sa_latch)  ▼
              │                        │                    │        inner counter (8 TSPC) + h
 enable ──► bias_core ──► trim_dac ──vbn, vbp──► ring, replicas │        │
 trim[4:0] ────────────────┘                                    ▼        ▼
 arm ─────────────────────────────────────────────────► logic (outer counter, decoder,
                                                          conversion control) ──► code[10:0], ready
```

## Results

Figures are from the schematic netlists (no layout yet), taken from signoff's table of RUN_NAME. A dash marks a row whose part is not built yet. Every row that is not met stands in `signoff/pending` with its reason.

RESULTS_TABLE

## Use

The host raises `enable`, waits 1 us for the bias, pulses `arm`, and then sends Start and Stop. `code` is valid from `ready` until the next `arm`. Overflow gives 2047 and a Stop before Start gives a code no higher than the zero-interval code.

| Pin | Dir | Function |
|---|---|---|
| `start`, `stop` | in | 1.8 V edges, driven through 50 ohm with 100 ps rise |
| `enable` | in | high powers the bias. Low holds the ring and leaves only leakage |
| `arm` | in | high clears and holds the converter. Its falling edge arms it |
| `trim[4:0]` | in | ring current trim, static during a conversion |
| `code[10:0]` | out | result |
| `ready` | out | high once `code` is valid |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

Run one conversion at typical with the default interval (37.3 ns, set another with `INTERVAL_NS`) and print the code:

    make convert

Run the tests:

    make test

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, which runs every bench at the typical, slow-cold and fast-hot corners and holds each figure to the specification:

    signoff run signoff/tailtimer.toml

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

The other tools are the kit's (`$PDK_ROOT/sky130A`), ngspice with d_cosim, xschem, Yosys and Icarus Verilog. `.ci/run` installs Debian's `python3-pytest` when it is missing, builds everything from source, runs the tests and runs signoff.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics |
| `spice/` | the levels above the leaves, hand-written SPICE, and the logic's d_cosim wrapper |
| `rtl/` | logic in SystemVerilog, synthesis script |
| `benches/` | ngspice decks and the command benches with their measurement code |
| `tests/` | tests of the measurement code and the logic |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design notes, the design review and the notes on design failures |
