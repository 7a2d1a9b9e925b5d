`timescale 1ps / 1ps

// Delay cell for the d_cosim image
//
// The kit's functional model of this cell has no delay, which would let
// capture rise with done and race the last inner edge in ngspice. We give it
// the typical Liberty delay instead (tt, 25 C, 1.8 V, light load). The kit's
// own model is skipped by defining its include guard when compiling.

module sky130_fd_sc_hd__dlygate4sd3_1 (
    output wire X,
    input  wire A
);

  assign #510 X = A;

endmodule
