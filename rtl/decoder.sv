// Turns the frozen latch, counter, h and g bits into the binary code. The
// fine code comes from the four latches 0 to 3, and a latch whose mirror
// decided the same way sits on a crossing, so we read it as the earlier of
// its two neighbouring codes. The ring runs on for 0.5 to 3.5 steps after
// the sample, so a sample in fine 4 to 7 may see the next P0 edge counted
// and takes the parity of its count from h, whose P4 edge lies outside that
// span. Fine 0 to 3 trust the inner count. A freeze on the inner wrap can
// leave the outer count one off from the inner count as read, and g, which
// toggles as the inner count passes 7 to 8, fixes that first.

module decoder (
    input  logic [7:0]  decision,
    input  logic [7:0]  inner,
    input  logic [7:0]  outer,
    input  logic        outer_odd,
    input  logic        h,
    input  logic        g,
    input  logic        ovf,
    output logic [10:0] code
);

  // Johnson states: count n has q0..q(n-1) set for n up to 8, and
  // q0..q(n-9) clear above 8.
  function automatic logic [7:0] johnson_next(input logic [7:0] state);
    return {state[6:0], ~state[7]};
  endfunction

  function automatic logic [7:0] johnson_previous(input logic [7:0] state);
    return {~state[0], state[7:1]};
  endfunction

  // Below 8 the low stages are a thermometer of n, above 8 of n - 8 inverted.
  function automatic logic [3:0] johnson_count(input logic [7:0] state);
    logic [6:0] thermometer;
    thermometer = state[6:0] ^ {7{state[7]}};
    return {state[7], thermometer[3], (thermometer[1] & ~thermometer[3]) | thermometer[5],
            (thermometer[0] & ~thermometer[1]) | (thermometer[2] & ~thermometer[3]) |
            (thermometer[4] & ~thermometer[5]) | thermometer[6]};
  endfunction

  // Fine code
  // L0 gives the half period, and L1 to L3 (inverted in the second half)
  // are a thermometer of the step within it.
  logic       first;
  logic [3:0] johnson;
  logic [3:1] steps;
  logic [2:0] fine;

  // Latch 2 is two steps from the P0 and P4 crossings, so it tells which
  // of them a boundary on pair 0 belongs to.
  assign first = (decision[0] != decision[4]) ? decision[0] : decision[2];

  always_comb begin
    johnson[0] = first;
    for (int k = 1; k < 4; k++)
      johnson[k] = (decision[k] != decision[k+4]) ? decision[k] : ~first;

    steps = johnson[3:1] ^ {3{~first}};
    fine = {~first, steps[2], (steps[1] & ~steps[2]) | steps[3]};
  end

  // Coarse count, corrected by g and then by h
  // The h correction only ever subtracts one, so the two corrections together
  // move the outer count by one at most. The counts one up and one down are
  // formed as Johnson states and decoded in parallel with the fine code and
  // the parity tests, which then select one, to keep the decode short. ovf
  // stands for an outer count of 16.
  logic       inner_top;
  logic       inner_bottom;
  logic       outer_zero;
  logic       outer_top;
  logic       inner_odd;
  logic       wrap_agrees;
  logic       bottom;
  logic       early;
  logic       ahead;
  logic       up;
  logic       down;
  logic       full;
  logic [3:0] outer_count;
  logic [3:0] inner_count;

  always_comb begin
    inner_top = inner[7] & ~inner[6];
    inner_bottom = ~inner[7] & ~inner[0];
    outer_zero = ~outer[7] & ~outer[0];
    outer_top = outer[7] & ~outer[6];

    // A legal Johnson state has one step between its ones and its zeros, and
    // its count is odd when that step falls inside one of the pairs.
    inner_odd = (inner[0] ^ inner[1]) | (inner[2] ^ inner[3]) | (inner[4] ^ inner[5]) | (inner[6] ^ inner[7]);

    // g is the parity of the outer count at inner 0 and its complement at
    // inner 15, and ovf adds an even 16. An outer count of 0 cannot be one
    // high, and there is no borrow below 0 either, because a count that
    // cannot be negative means g or h is wrong.
    wrap_agrees = g == outer_odd;
    bottom = outer_zero & ~ovf;

    // From fine 4 on, h has counted the P4 edge of this period, so it equals
    // the parity of the next count, and an inner count of that parity is one
    // ahead.
    early = fine[2] && (inner_odd == h);
    ahead = early && !(inner_bottom && bottom && wrap_agrees);

    // Net move of the outer count from both corrections
    up = inner_bottom && !wrap_agrees && !early;
    down = !bottom && wrap_agrees && (inner_top || (inner_bottom && early));

    // Past 255 unless ovf borrows back to outer 15
    full = ovf ? !(outer_zero && down) : (outer_top && up);

    if (up) outer_count = johnson_count(johnson_next(outer));
    else if (down) outer_count = johnson_count(johnson_previous(outer));
    else outer_count = johnson_count(outer);

    if (ahead) inner_count = johnson_count(johnson_previous(inner));
    else inner_count = johnson_count(inner);

    code = full ? 11'd2047 : {outer_count, inner_count, fine};
  end

endmodule
