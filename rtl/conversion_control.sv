// Arms the front end, waits for every latch to decide, and registers the
// decoded code once the counters have settled. The wait is a chain of kit
// delay cells behind done, and every stage of the chain is gated by arm so
// that an arm pulse empties it. ready comes from a flop clocked further
// down the same chain, after the code register.

module conversion_control #(
    parameter int CAPTURE_STAGES = 8,
    parameter int READY_STAGES = 2
) (
    input  logic        arm,
    input  logic        enable,
    input  logic        stop_q,
    input  logic [7:0]  latch_p,
    input  logic [7:0]  latch_n,
    input  logic [10:0] code_in,
    output logic        armed,
    output logic        done,
    output logic        ready,
    output logic [10:0] code
);

  assign armed = enable & ~arm;

  // Both latch outputs are high while precharged.
  logic decided;
  assign decided = &(latch_p ^ latch_n);

  // done drives the chain and the twenty gates in front of the decoder. The
  // flow cannot buffer it, because the first chain stage is kept as it is,
  // so done comes from a kept gate of size 4. A size 1 gate from synthesis
  // left capture only 1.8 times the settling after done at ss.
  (* keep *) sky130_fd_sc_hd__and2_4 done_gate (
      .A(stop_q),
      .B(decided),
      .X(done)
  );

  // Gated delay chain
  localparam int STAGES = CAPTURE_STAGES + READY_STAGES;

  logic [STAGES:0] tap;
  assign tap[0] = done;

  for (genvar i = 0; i < STAGES; i++) begin : stage
    (* keep *) logic gated;

    (* keep *) sky130_fd_sc_hd__and2b_1 gate (
        .A_N(arm),
        .B  (tap[i]),
        .X  (gated)
    );

    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 delay (
        .A(gated),
        .X(tap[i+1])
    );
  end

  logic capture;
  logic ready_clock;
  assign capture = tap[CAPTURE_STAGES];
  assign ready_clock = tap[STAGES];

  // Code register and ready
  logic valid;

  always_ff @(posedge capture or posedge arm)
    if (arm) begin
      code <= '0;
      valid <= 1'b0;
    end else begin
      code <= code_in;
      valid <= 1'b1;
    end

  always_ff @(posedge ready_clock or posedge arm)
    if (arm) ready <= 1'b0;
    else ready <= valid;

endmodule
