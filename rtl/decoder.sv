// Turns the frozen latch, counter and h bits into the binary code. The
// fine code comes from the four latches 0 to 3, and a latch whose mirror
// decided the same way sits on a crossing, so we read it as the earlier of
// its two neighbouring codes. Near the P0 edge the inner count can be one
// off, and h, which toggles on P4, gives the parity that fixes it.

module decoder (
    input  logic [7:0]  decision,
    input  logic [7:0]  inner,
    input  logic [7:0]  outer,
    input  logic        h,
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

  // Coarse count and its correction by h
  // The count one up and one down are formed as Johnson states, in
  // parallel with the fine code, to keep the decode short.
  logic       inner_top;
  logic       inner_bottom;
  logic [7:0] outer_up;
  logic [7:0] outer_down;
  logic [3:0] inner_count;
  logic       behind;
  logic       ahead;
  logic       full;
  logic [7:0] coarse;

  always_comb begin
    inner_top = inner[7] & ~inner[6];
    inner_bottom = ~inner[7] & ~inner[0];
    outer_up = inner_top ? johnson_next(outer) : outer;
    outer_down = inner_bottom ? johnson_previous(outer) : outer;

    inner_count = johnson_count(inner);
    behind = (fine <= 3'd1) && (inner_count[0] != h);
    ahead = (fine >= 3'd6) && (inner_count[0] == h);

    // A carry past 255 is an overflow. There is no borrow below 0,
    // because a count that cannot be negative means h is wrong.
    full = behind && inner_top && outer[7] && ~outer[6];

    if (behind) coarse = {johnson_count(outer_up), johnson_count(johnson_next(inner))};
    else if (ahead && !(inner_bottom && outer == '0))
      coarse = {johnson_count(outer_down), johnson_count(johnson_previous(inner))};
    else coarse = {johnson_count(outer), inner_count};

    code = (ovf || full) ? 11'd2047 : {coarse, fine};
  end

endmodule
