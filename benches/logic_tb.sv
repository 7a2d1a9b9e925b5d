`timescale 1ps / 1ps

// Self-checking testbench of the logic around the timed model, noise off

module logic_tb;

  logic        enable = 1'b1;
  logic        arm = 1'b0;
  logic        start = 1'b0;
  logic        stop = 1'b0;
  wire         armed;
  wire         ovf;
  wire         ready;
  wire  [10:0] code;

  tailtimer_model model (
      .enable(enable),
      .arm   (arm),
      .start (start),
      .stop  (stop),
      .armed (armed),
      .ovf   (ovf),
      .ready (ready),
      .code  (code)
  );

  // CHAIN_START, CAPTURE and CODE_INPUTS name the done input of the first
  // chain stage, the clock pin and the D pins of the code register in the
  // netlist under test.
  `include "probes.svh"

  localparam int CODES = 2048;
  localparam int RANDOM_CONVERSIONS = 4000;
  localparam realtime ARM_PS = 2000;
  localparam realtime READY_WAIT_PS = 100_000;
  localparam real OFFSET_STEPS = 0.04;

  // The decoder's windows hold for an advance after the sample between these
  localparam real ADVANCE_LEAST = 0.5;
  localparam real ADVANCE_MOST = 3.5;

  string   params;
  string   sdf;
  string   part;
  integer  draw_seed = 7;

  int      conversions = 0;
  int      failures = 0;
  int      arm_pulses = 0;
  int      window_conversions = 0;
  real     window;
  real     advance;
  real     tolerance;
  real     zero_position;
  int      zero_code;
  bit      have_reference = 1'b0;
  real     worst_interval_error = 0;

  // Chain timing from the probes
  realtime chain_start_at = 0;
  realtime capture_at = 0;
  realtime settled_at = 0;
  real     capture_delay = 0;
  real     capture_delay_least = 1e12;
  real     capture_margin = 1e12;
  int      captures = 0;

  always @(posedge `CHAIN_START) chain_start_at = $realtime;
  always @(`CODE_INPUTS) settled_at = $realtime;
  always @(posedge `CAPTURE) begin
    capture_at = $realtime;
    captures++;
    if (capture_at - chain_start_at > capture_delay) capture_delay = capture_at - chain_start_at;
    if (capture_at - chain_start_at < capture_delay_least) capture_delay_least = capture_at - chain_start_at;
    if (capture_at - settled_at < capture_margin) capture_margin = capture_at - settled_at;
  end

  task automatic stop_bench(input string text);
    $display("ERROR %s", text);
    $fatal(1);
  endtask

  function automatic real uniform();
    return ($unsigned($random(draw_seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic int floor_code(input real position);
    int result = int'($floor(position));
    return (result > CODES - 1) ? CODES - 1 : result;
  endfunction

  // Interval whose noise-free sample lands at a given ring position
  function automatic real interval_for(input real position);
    return model.time_of(position) - model.release_at + model.release_path_ps - model.clock_path_ps;
  endfunction

  task automatic report(input string kind, input real interval, input string expected, input string reason);
    failures++;
    $display("FAIL conversion %0d (%s) interval %.1f ps code %0d expected %s: %s", conversions, kind, interval,
             code, expected, reason);
  endtask

  // Code against the sample position and against the interval
  task automatic check(input string kind, input real interval);
    real   position;
    real   reference;
    real   error;
    int    low;
    int    high;
    string codes;
    string expected;

    position = model.sample_position(1'b0);
    low = floor_code(position);
    high = floor_code(position + window);
    codes = (low == high) ? $sformatf("%0d", low) : $sformatf("%0d or %0d", low, high);
    expected = $sformatf("%s (position %.3f)", codes, position);

    if ($isunknown(code)) begin
      report(kind, interval, expected, "unknown code");
      return;
    end
    if (code < low || code > high) begin
      report(kind, interval, expected, "code against the sample position");
      return;
    end

    if (position >= CODES && ovf !== 1'b1) begin
      report(kind, interval, expected, "no ovf past the top");
      return;
    end
    if (position + advance < CODES && ovf !== 1'b0) begin
      report(kind, interval, expected, "ovf below the top");
      return;
    end

    // The zero-interval conversion sets the reference.
    if (!have_reference) return;
    if (interval < 0) begin
      if (code > zero_code) report(kind, interval, expected, $sformatf("Stop before Start above the zero-interval code %0d", zero_code));
      return;
    end

    reference = interval / model.step_ps + zero_position;
    error = code + 0.5 - reference;
    if (code == CODES - 1 && reference + tolerance >= CODES - 0.5) return;
    if ($abs(error) > worst_interval_error) worst_interval_error = $abs(error);
    if ($abs(error) > tolerance)
      report(kind, interval, expected, $sformatf("code against the interval, %.3f steps from %.3f", error, reference));
  endtask

  task automatic wait_ready();
    fork
      wait (ready === 1'b1);
      #(READY_WAIT_PS);
    join_any
    disable fork;
  endtask

  // One conversion on an armed converter. A negative interval sends Stop first.
  task automatic run(input real interval, input string kind);
    if (interval >= 0) begin
      start = 1'b1;
      #(interval);
      if (!model.stopped && ready !== 1'b0) report(kind, interval, "-", "ready before Stop");
      stop = 1'b1;
    end else begin
      stop = 1'b1;
      #(-interval);
      start = 1'b1;
    end
    wait_ready();
    if (ready !== 1'b1) report(kind, interval, "-", "no ready");
    else check(kind, interval);
    start = 1'b0;
    stop = 1'b0;
  endtask

  task automatic convert(input real interval, input string kind);
    conversions++;
    arm = 1'b1;
    #(ARM_PS);
    arm = 1'b0;
    #(ARM_PS);
    if (ready !== 1'b0 || code !== 11'd0 || ovf !== 1'b0 || armed !== 1'b1)
      report(kind, interval, "-", "not cleared by arm");
    run(interval, kind);
  endtask

  // An arm pulse between done and capture must empty the chain: no capture,
  // no ready and a cleared code afterwards, and the next conversion, which
  // gets no other arm, must read right.
  task automatic arm_pulse(input real interval, input real fraction, input real width, input real next);
    realtime done_at;
    bit      moved;

    arm = 1'b1;
    #(ARM_PS);
    arm = 1'b0;
    #(ARM_PS);
    arm_pulses++;
    conversions++;
    start = 1'b1;
    #(interval);
    stop = 1'b1;
    @(posedge `CHAIN_START);
    done_at = $realtime;
    #(fraction * capture_delay);
    if (capture_at > done_at) report("arm pulse", interval, "-", "capture came before the pulse");
    arm = 1'b1;
    start = 1'b0;
    stop = 1'b0;
    #(width);
    arm = 1'b0;

    moved = 1'b0;
    fork
      begin
        @(posedge ready or code or posedge `CAPTURE);
        moved = 1'b1;
      end
      #(4 * capture_delay);
    join_any
    disable fork;
    if (moved || ready !== 1'b0 || code !== 11'd0)
      report("arm pulse", interval, "no ready and code 0", $sformatf("pulse at %.2f of the chain, %.0f ps wide", fraction, width));
    else if (model.stop_q !== 1'b0 || model.released || armed !== 1'b1)
      report("arm pulse", interval, "-", "converter not cleared");

    conversions++;
    run(next, "after arm pulse");
  endtask

  initial begin
    real position;
    real widths[2];
    real interval;
    int  boundaries;
    int  random_count;
    int  stride;

    if (!$value$plusargs("params=%s", params)) stop_bench("no +params");
    if (!$value$plusargs("part=%s", part)) part = "all";
    // A short part of the same checks serves the tests.
    if (part == "all") begin
      random_count = RANDOM_CONVERSIONS;
      stride = 1;
    end else if (part == "short") begin
      random_count = 300;
      stride = 13;
    end else stop_bench($sformatf("unknown part %s", part));
    if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, logic_tb.model.logic_core);

    model.read_parameters(params);
    model.noise = 1'b0;

    // The latches decide 19 to 22 ps after the sample instant in the
    // parameter file, so a sample that far before a boundary may read the
    // code after it. The ring runs no faster than its settled step there,
    // because its drift after release is negative.
    if (model.release_error_ps > 0) stop_bench("the window assumes a negative release_error_ps");
    begin
      real flip;
      real narrowest;
      real inl;
      flip = 0;
      narrowest = 8;
      inl = 0;
      for (int k = 0; k < 8; k++) begin
        if (model.flip_ps[k] < 0) stop_bench("negative latch flip time");
        if (model.flip_ps[k] > flip) flip = model.flip_ps[k];
        if (model.scale[k] < narrowest) narrowest = model.scale[k];
        if ($abs(model.boundary_at[k] - k) > inl) inl = $abs(model.boundary_at[k] - k);
      end
      window = flip / (model.step_ps * narrowest) + 0.005;
      advance = (model.freeze_path_ps - model.clock_path_ps) / (model.step_ps * narrowest) + model.coast_steps + 0.005;

      // Against the interval: half a step of quantization, the window, the
      // fine widths and the drift still to come after the zero-interval sample
      tolerance = 0.5 + window + inl / narrowest
                  - model.release_error_ps * $exp(-(model.clock_path_ps - model.release_path_ps)
                                                  / (1000.0 * model.release_tau_ns)) / model.step_ps;
    end

    // Zero interval first, which also measures the chain
    convert(0, "zero interval");
    zero_position = model.sample_position(1'b0);
    zero_code = code;
    have_reference = 1'b1;
    if (captures == 0) stop_bench("no capture edge seen on the probe");

    for (int n = 0; n < random_count; n++)
      convert(uniform() * (CODES + 16) * model.step_ps * 1.02, "random");

    // Fine, inner and outer boundaries, the top one included
    boundaries = 0;
    for (int boundary = 1; boundary <= CODES; boundary++) begin
      if (boundary % stride != 0 && boundary % 128 != 0 && boundary < CODES - 8) continue;
      convert(interval_for(boundary - OFFSET_STEPS), "just before a boundary");
      convert(interval_for(boundary - window - OFFSET_STEPS), "before a boundary");
      convert(interval_for(boundary + OFFSET_STEPS), "just after a boundary");
      boundaries++;
    end

    // Overflow
    for (int n = 0; n < 50; n++) convert(interval_for(CODES + 0.1 + 2 * n), "overflow");
    for (int n = 0; n < 10; n++) convert((CODES + 16) * model.step_ps * (1.02 + 0.05 * n), "overflow");

    // Samples 0.1 and 0.9 step into every fine code with the ring coming to rest
    // at either end of the advance budget, in the first periods, around the first
    // and a middle outer increment and at the top
    begin
      real lag;
      real coast;
      real kept;
      real ends[2];
      int  periods[7];
      ends = '{ADVANCE_LEAST, ADVANCE_MOST};
      periods = '{0, 15, 16, 127, 128, 254, 255};
      lag = (model.freeze_path_ps - model.clock_path_ps) / model.step_ps;
      coast = model.coast_steps;
      kept = advance;
      foreach (ends[e]) begin
        model.coast_steps = ends[e] - lag;
        advance = kept - coast + model.coast_steps;
        foreach (periods[n])
          for (int fine = 0; fine < 8; fine++) begin
            convert(interval_for(8 * periods[n] + fine + 0.1), $sformatf("advance %.1f, early in fine %0d", ends[e], fine));
            convert(interval_for(8 * periods[n] + fine + 0.9), $sformatf("advance %.1f, late in fine %0d", ends[e], fine));
            window_conversions += 2;
          end
      end
      model.coast_steps = coast;
      advance = kept;
    end

    // Stop before Start, some close enough that the ring is released
    for (int n = 1; n <= 40; n++) convert(-25.0 * n, "Stop before Start");
    for (int n = 1; n <= 60; n++) convert(-1000.0 * n, "Stop before Start");

    // Arm pulses, from just after done to just before capture
    widths[0] = ARM_PS;
    widths[1] = 1.25 * capture_delay / 8;
    foreach (widths[w])
      for (int n = 0; n < 25; n++)
        arm_pulse(uniform() * CODES * model.step_ps, 0.02 + 0.04 * n, widths[w], uniform() * CODES * model.step_ps);

    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $display("arm_pulses = %0d", arm_pulses);
    $display("boundaries = %0d", boundaries);
    $display("window_conversions = %0d", window_conversions);
    $display("window_steps = %.4f", window);
    $display("interval_tolerance_steps = %.4f", tolerance);
    $display("interval_error_steps = %.4f", worst_interval_error);
    $display("zero_code = %0d", zero_code);
    $display("capture_delay_ns = %.4f", capture_delay / 1000.0);
    $display("capture_delay_least_ns = %.4f", capture_delay_least / 1000.0);
    $display("capture_margin_ns = %.4f", capture_margin / 1000.0);
    $finish(0);
  end

endmodule
