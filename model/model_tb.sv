`timescale 1ps / 1ps

// Driver for the model runs: code density, noise-free sweep, single shots and a list

module model_tb;

  logic        enable = 1'b1;
  logic        arm = 1'b1;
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

  localparam int CODES = 2048;
  localparam realtime ARM_PS = 2000;
  localparam realtime READY_WAIT_PS = 100_000;
  localparam real BELOW_ZERO_PS = 1000;

  string   params;
  string   mode;
  string   out;
  string   intervals;
  int      count;
  real     interval_ps;
  real     resolution_ps;
  int      file;
  integer  draw_seed;

  task automatic fail(input string text);
    $display("model_tb: %s", text);
    $fatal(1);
  endtask

  // One conversion. A negative interval sends Stop first.
  task automatic convert(input real interval, output int result);
    arm = 1'b1;
    start = 1'b0;
    stop = 1'b0;
    #(ARM_PS);
    arm = 1'b0;
    #(ARM_PS);
    if (interval >= 0) begin
      start = 1'b1;
      #(interval);
      stop = 1'b1;
    end else begin
      stop = 1'b1;
      #(-interval);
      start = 1'b1;
    end
    fork
      wait (ready);
      #(READY_WAIT_PS);
    join_any
    if (!ready) fail($sformatf("no ready %0t ps after Stop, interval %.1f ps", READY_WAIT_PS, interval));
    if ($isunknown(code)) fail($sformatf("unknown code, interval %.1f ps", interval));
    result = code;
  endtask

  // Past the top code, so that the overflow is part of every range
  function automatic real top_ps();
    return (CODES + 16) * model.step_ps * 1.02;
  endfunction

  function automatic real uniform();
    return ($unsigned($random(draw_seed)) + 0.5) / 4294967296.0;
  endfunction

  initial begin
    int  hits[CODES];
    int  result;
    real interval;
    real noisy;
    real noiseless;
    int  line_count;
    int  reader;
    int  scanned;
    string line;

    if (!$value$plusargs("params=%s", params)) fail("no +params");
    if (!$value$plusargs("mode=%s", mode)) fail("no +mode");
    if (!$value$plusargs("out=%s", out)) fail("no +out");
    if (!$value$plusargs("count=%d", count)) count = 0;
    if (!$value$plusargs("interval_ps=%f", interval_ps)) interval_ps = 400_000;
    if (!$value$plusargs("resolution_ps=%f", resolution_ps)) resolution_ps = 0;

    model.read_parameters(params);
    draw_seed = model.seed + 1;
    file = $fopen(out, "w");
    if (file == 0) fail($sformatf("cannot write %s", out));

    if (mode == "density") begin
        // One interval in each of count equal slices of the range, at a random place in
        // its slice. Plain uniform draws would leave each code's hits with a counting
        // error of 1/sqrt(64) of a step at 64 hits per code, as large as the DNL that
        // we look for. The noise draws are off for the same reason: at 400 ns they
        // move a sample by 0.6 step, and the sigma row judges them on their own.
        if (count <= 0) fail("density needs +count");
        model.noise = 1'b0;
        for (int k = 0; k < CODES; k++) hits[k] = 0;
        for (int n = 0; n < count; n++) begin
          interval = -BELOW_ZERO_PS + (n + uniform()) * (top_ps() + BELOW_ZERO_PS) / count;
          convert(interval, result);
          hits[result]++;
        end
        for (int k = 0; k < CODES; k++) $fdisplay(file, "%0d %0d", k, hits[k]);
      end

    else if (mode == "sweep") begin
        if (resolution_ps <= 0) fail("sweep needs +resolution_ps");
        model.noise = 1'b0;
        for (interval = -BELOW_ZERO_PS; interval < top_ps(); interval += resolution_ps) begin
          convert(interval, result);
          $fdisplay(file, "%.3f %0d", interval, result);
        end
      end

    else if (mode == "shots") begin
        if (count <= 0) fail("shots needs +count");
        model.noise = 1'b1;
        for (int n = 0; n < count; n++) begin
          convert(interval_ps, result);
          noisy = model.sample_position(1'b1);
          noiseless = model.sample_position(1'b0);
          $fdisplay(file, "%0d %.6f %.6f", result, noisy, noiseless);
        end
      end

    else if (mode == "list") begin
        if (!$value$plusargs("intervals=%s", intervals)) fail("list needs +intervals");
        model.noise = 1'b0;
        reader = $fopen(intervals, "r");
        if (reader == 0) fail($sformatf("cannot open %s", intervals));
        line_count = 0;
        while ($fgets(line, reader)) begin
          if (line.len() <= 1) continue;
          scanned = $sscanf(line, "%f", interval);
          if (scanned != 1) fail($sformatf("unparsed interval line: %s", line));
          convert(interval, result);
          $fdisplay(file, "%.3f %0d", interval, result);
          line_count++;
        end
        $fclose(reader);
        if (line_count == 0) fail($sformatf("no intervals in %s", intervals));
      end

    else fail($sformatf("unknown mode %s", mode));

    $fclose(file);
    $display("model_tb: %s done, %0d conversions", mode, model.conversion);
    $finish;
  end

endmodule
