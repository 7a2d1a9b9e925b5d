`timescale 1ps / 1ps

// Decoder against the true code of the interval, for every reading that the
// frozen counters can give

module decoder_interval_tb;

  logic [7:0]  decision;
  logic [7:0]  inner;
  logic [7:0]  outer;
  logic        outer_odd;
  logic        h;
  logic        g;
  logic        ovf;
  logic [10:0] code;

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

  function automatic logic [7:0] johnson_state(input int count);
    logic [7:0] state;
    state = '0;
    for (int k = 0; k < count; k++) state = {state[6:0], ~state[7]};
    return state;
  endfunction

  // Latch decisions {L7..L0} of fine code f
  function automatic logic [7:0] latches(input int fine);
    logic [3:0] low;
    for (int k = 0; k < 4; k++) low[k] = (fine < 4) ? (k <= fine) : (k > fine - 4);
    return {~low, low};
  endfunction

  // h counts the P4 edges (fine 3 to 4) since release, and g the passes of
  // the inner count from 7 to 8. A sample in fine 0 to 3 may see the P4 edge
  // after it counted.
  function automatic logic half_bit(input int count, input int fine, input bit edge_after);
    return 1'((count + (fine >= 4 || edge_after)) % 2);
  endfunction

  function automatic logic wrap_bit(input int count);
    return 1'(((count + 8) / 16) % 2);
  endfunction

  int checks = 0;
  int failures = 0;
  int wrap_checks = 0;

  // count and fine are the truth at the sample. The decoder reads the inner
  // stages at inner_seen, the outer counter has counted up to outer_seen and
  // g up to g_seen. Each of them is the true count or the next one. h_after
  // says that h counted the P4 edge after the sample.
  task automatic check(input string name, input int count, input int fine, input int inner_seen,
                       input int outer_seen, input int g_seen, input bit h_after = 1'b0);
    int expected;
    expected = (count > 255) ? 2047 : 8 * count + fine;

    decision = latches(fine);
    inner = johnson_state(inner_seen % 16);
    outer = johnson_state((outer_seen / 16) % 16);
    outer_odd = 1'((outer_seen / 16) % 2);
    ovf = outer_seen >= 256;
    h = half_bit(count, fine, h_after);
    g = wrap_bit(g_seen);
    #1;

    checks++;
    if ($isunknown(code) || code !== 11'(expected)) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %s: count %0d, fine %0d, inner read at %0d, outer at %0d, g at %0d: code %0d, expected %0d",
                 name, count, fine, inner_seen, outer_seen, g_seen, code, expected);
    end
  endtask

  int fine;
  int before_wrap;
  int after_wrap;
  int count;
  int seen[$];

  initial begin
    // Freeze on every inner wrap, the last one raising ovf
    // A sample in fine 4 to 7 may see the counters one ahead, because the
    // ring runs on through the P0 edge of the wrap. g is settled either way.
    for (int wrap = 1; wrap <= 16; wrap++)
      for (fine = 4; fine < 8; fine++) begin
        before_wrap = 16 * wrap - 1;
        after_wrap = 16 * wrap;
        count = before_wrap;

        check($sformatf("wrap %0d, clean before", wrap), count, fine, before_wrap, before_wrap, count);
        check($sformatf("wrap %0d, clean after", wrap), count, fine, after_wrap, after_wrap, count);
        check($sformatf("wrap %0d, inner 15, outer counted", wrap), count, fine, before_wrap, after_wrap, count);
        check($sformatf("wrap %0d, inner 0, outer not counted", wrap), count, fine, after_wrap, before_wrap, count);
        wrap_checks += 4;
      end

    // Every count to past the top, every fine code and every reading
    for (count = 0; count < 272; count++)
      for (fine = 0; fine < 8; fine++) begin
        seen = '{count};
        if (fine >= 4) seen.push_back(count + 1);

        foreach (seen[a])
          foreach (seen[b])
            foreach (seen[c]) begin
              check("interval", count, fine, seen[a], seen[b], seen[c]);
              if (fine < 4) check("interval, h past its edge", count, fine, seen[a], seen[b], seen[c], 1'b1);
            end
      end

    $display("wrap_checks = %0d", wrap_checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
