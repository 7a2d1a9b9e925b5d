`timescale 1ps / 1ps

// Delay cell for the functional cell models
//
// The kit's functional model of this cell has no delay, which would let
// capture rise with done and race the decoder. Where the synthesised netlist
// runs on functional models (the timed model and its tests), we give the cell
// the typical Liberty delay instead (tt, 25 C, 1.8 V, light load). The kit's
// own model is skipped by defining its include guard when compiling.

module sky130_fd_sc_hd__dlygate4sd3_1 (
    output wire X,
    input  wire A
);

  assign #510 X = A;

endmodule
