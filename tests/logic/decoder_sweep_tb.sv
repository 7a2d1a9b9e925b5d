`timescale 1ps / 1ps

// Decoder against its arithmetic definition, over every counter state,
// every fine code, and every single latch error at the crossings on
// either side of it

module decoder_reference (
    input  logic [7:0]  decision,
    input  logic [7:0]  inner,
    input  logic [7:0]  outer,
    input  logic        h,
    input  logic        g,
    input  logic        ovf,
    output logic [10:0] code
);

  function automatic int johnson_count(input logic [7:0] state);
    int ones;
    ones = $countones(state);
    return state[7] ? 16 - ones : ones;
  endfunction

  always_comb begin
    int first;
    int ones;
    int fine;
    int outer_count;
    int inner_count;
    int count;

    // A pair that decided alike takes the earlier of its two codes.
    first = (decision[0] != decision[4]) ? decision[0] : decision[2];
    ones = first;
    for (int k = 1; k < 4; k++)
      ones += (decision[k] != decision[k+4]) ? decision[k] : !first;
    fine = first ? ones - 1 : 7 - ones;

    // ovf counts as an outer count of 16. g is the parity of the outer count
    // plus one at inner 15, and of the outer count at inner 0.
    outer_count = johnson_count(outer) + (ovf ? 16 : 0);
    inner_count = johnson_count(inner);
    if (inner_count == 15 && (outer_count + 1) % 2 != g && outer_count > 0) outer_count -= 1;
    else if (inner_count == 0 && outer_count % 2 != g) outer_count += 1;

    // From fine 4 on, h is the parity of the count plus one.
    count = 16 * outer_count + inner_count;
    if (fine >= 4 && inner_count % 2 == h && count > 0) count -= 1;

    code = (count > 255) ? 11'd2047 : 11'(8 * count + fine);
  end

endmodule

module decoder_sweep_tb;

  logic [7:0]  decision;
  logic [7:0]  inner;
  logic [7:0]  outer;
  logic        outer_odd;
  logic        h;
  logic        g;
  logic        ovf;
  logic [10:0] code;
  logic [10:0] expected;

  decoder dut (
      .decision (decision),
      .inner    (inner),
      .outer    (outer),
      .outer_odd(outer_odd),
      .h        (h),
      .g        (g),
      .ovf      (ovf),
      .code     (code)
  );

  decoder_reference reference (
      .decision(decision),
      .inner   (inner),
      .outer   (outer),
      .h       (h),
      .g       (g),
      .ovf     (ovf),
      .code    (expected)
  );

  function automatic logic [7:0] johnson_state(input int count);
    logic [7:0] state;
    state = '0;
    for (int k = 0; k < count; k++) state = {state[6:0], ~state[7]};
    return state;
  endfunction

  // Latch decisions {L7..L0} of fine code f: L0..L3 rise one by one over
  // fine codes 0 to 3, fall over 4 to 7, and L4..L7 are their complements.
  function automatic logic [7:0] latches(input int fine);
    logic [3:0] low;
    low = '0;
    for (int k = 0; k < 4; k++) low[k] = (fine < 4) ? (k <= fine) : (k > fine - 4);
    return {~low, low};
  endfunction

  int checks = 0;
  int failures = 0;

  initial begin
    for (int fine = 0; fine < 8; fine++)
      for (int error = -1; error < 8; error++) begin
        // Only the pairs of the crossings before and after this code
        if (error >= 0 && error % 4 != fine % 4 && error % 4 != (fine + 1) % 4) continue;
        for (int inner_count = 0; inner_count < 16; inner_count++)
          for (int outer_count = 0; outer_count < 16; outer_count++)
            for (int half = 0; half < 2; half++)
              for (int wrap = 0; wrap < 2; wrap++)
                for (int overflow = 0; overflow < 2; overflow++) begin
                  decision = latches(fine);
                  if (error >= 0) decision[error] = ~decision[error];
                  inner = johnson_state(inner_count);
                  outer = johnson_state(outer_count);
                  outer_odd = 1'(outer_count % 2);
                  h = half[0];
                  g = wrap[0];
                  ovf = overflow[0];
                  #1;
                  checks++;
                  if ($isunknown(code) || code !== expected) begin
                    failures++;
                    if (failures <= 10)
                      $display("FAIL fine %0d, error %0d, inner %0d, outer %0d, h %0d, g %0d, ovf %0d: code %0d, expected %0d",
                               fine, error, inner_count, outer_count, half, wrap, overflow, code, expected);
                  end
                end
      end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
