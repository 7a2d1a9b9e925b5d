`timescale 1ps / 1ps

// Logic of the converter

module tailtimer_logic (
    input  logic        arm,
    input  logic        enable,
    input  logic        stop_q,
    input  logic [7:0]  lp,
    input  logic [7:0]  ln,
    input  logic [7:0]  q,
    input  logic        h,
    input  logic        g,
    output logic        armed,
    output logic        ovf,
    output logic        ready,
    output logic [10:0] code
);

  logic [7:0]  outer;
  logic        outer_odd;
  logic        done;
  logic [10:0] decoded;

  outer_counter outer_counter (
      .inner_last(q[7]),
      .arm       (arm),
      .state     (outer),
      .odd       (outer_odd),
      .ovf       (ovf)
  );

  // Decoder inputs held low until done
  // The counters move all through a conversion, and the decoder would follow
  // them at ring speed. Kit cells, kept by synthesis, make sure that no
  // decoder gate sees a count before done. The latch decisions need no gate,
  // because both latch outputs stay high until the latches decide. The
  // decoder now settles only after done, so each gate is size 4 for the
  // decoder's wide fanout.
  localparam int HELD = 20;

  logic [HELD-1:0] running;
  logic [HELD-1:0] held;

  assign running = {ovf, outer_odd, outer, g, h, q};

  for (genvar i = 0; i < HELD; i++) begin : hold
    (* keep *) sky130_fd_sc_hd__and2_4 gate (
        .A(running[i]),
        .B(done),
        .X(held[i])
    );
  end

  // Latch k decided phase k above phase k+4 when its outn fell.
  decoder decoder (
      .decision(lp & ~ln),
      .inner   (held[7:0]),
      .h       (held[8]),
      .g       (held[9]),
      .outer   (held[17:10]),
      .outer_odd(held[18]),
      .ovf     (held[19]),
      .code    (decoded)
  );

  conversion_control conversion_control (
      .arm    (arm),
      .enable (enable),
      .stop_q (stop_q),
      .latch_p(lp),
      .latch_n(ln),
      .code_in(decoded),
      .armed  (armed),
      .done   (done),
      .ready  (ready),
      .code   (code)
  );

endmodule

// d_cosim takes one input and one output vector. The shim maps the first
// node of a d_cosim port to the most significant bit, so the SPICE instance
// lists these bits from the top down.
module tailtimer_cosim (
    input  logic [28:0] digital_in,
    output logic [13:0] digital_out
);

  tailtimer_logic logic_core (
      .arm   (digital_in[0]),
      .enable(digital_in[1]),
      .stop_q(digital_in[2]),
      .lp    (digital_in[10:3]),
      .ln    (digital_in[18:11]),
      .q     (digital_in[26:19]),
      .h     (digital_in[27]),
      .g     (digital_in[28]),
      .armed (digital_out[0]),
      .ovf   (digital_out[1]),
      .ready (digital_out[2]),
      .code  (digital_out[13:3])
  );

endmodule
