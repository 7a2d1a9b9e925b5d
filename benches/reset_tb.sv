`timescale 1ps / 1ps

// Unknown outputs of the gate netlist after one arm pulse

module reset_tb;

  logic        arm = 1'b0;
  logic        enable = 1'b1;
  logic        stop_q = 1'b0;
  logic [7:0]  lp = '1;
  logic [7:0]  ln = '1;
  logic [7:0]  q = '0;
  logic        h = 1'b0;
  logic        g = 1'b0;
  wire         armed;
  wire         ovf;
  wire         ready;
  wire  [10:0] code;

  tailtimer_logic logic_core (
      .arm   (arm),
      .enable(enable),
      .stop_q(stop_q),
      .lp    (lp),
      .ln    (ln),
      .q     (q),
      .h     (h),
      .g     (g),
      .armed (armed),
      .ovf   (ovf),
      .ready (ready),
      .code  (code)
  );

  initial begin
    logic [13:0] outputs;
    int          unknown;

    #10_000 arm = 1'b1;
    #2_000 arm = 1'b0;
    #20_000;

    outputs = {armed, ovf, ready, code};
    unknown = 0;
    foreach (outputs[k])
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
        unknown++;
        $display("unknown output bit %0d of {armed, ovf, ready, code}: %b", k, outputs[k]);
      end

    $display("outputs_checked = %0d", $bits(outputs));
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
