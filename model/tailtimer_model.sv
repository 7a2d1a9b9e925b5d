`timescale 1ps / 1ps

// Timed real-number model of the analog core around the converter's own logic.
// Start releases the ring and Stop samples and freezes it, as on the chip, but the
// ring is not simulated edge by edge: its position in steps is a closed-form
// function of time, built from the settled step, the eight fine widths, the start
// delay, the drift after release and one noise draw a conversion. The latches are
// set from the position at the sample, and the inner counter, h and g from the
// position where the ring comes to rest, the coast after the freeze included. Only
// the last inner stage toggles at its real times, because it clocks the outer
// counter in the logic.

module tailtimer_model (
    input  logic        enable,
    input  logic        arm,
    input  logic        start,
    input  logic        stop,
    output logic        armed,
    output logic        ovf,
    output logic        ready,
    output logic [10:0] code
);

  // Parameters, from the block runs at one corner
  real step_ps;
  real width_ps[8];
  real flip_ps[8];
  real clock_path_ps;
  real release_path_ps;
  real freeze_path_ps;
  real coast_steps;
  real decision_ps;
  real start_delay_ps;
  real release_error_ps;
  real release_tau_ns;
  real edge_white_ps;
  real flicker_relative;
  real shared_relative;
  integer seed;

  bit noise = 1'b1;
  bit loaded = 1'b0;

  // Boundary k sits at boundary_at[k] steps into a period.
  real boundary_at[9];
  real scale[8];
  real mean_flip_ps;

  // Analog outputs seen by the logic
  logic       stop_q;
  logic [7:0] lp;
  logic [7:0] ln;
  logic [7:0] q;
  logic       h;
  logic       g;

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

  // Parameter file
  task automatic fail(input string text);
    $display("model: %s", text);
    $fatal(1);
  endtask

  function automatic int parameter_index(input string name);
    string names[] = '{"step_ps", "clock_path_ps", "release_path_ps", "freeze_path_ps",
                       "decision_ps", "start_delay_ps", "release_error_ps", "release_tau_ns",
                       "edge_white_ps", "flicker_relative", "shared_relative", "seed", "coast_steps"};
    foreach (names[k]) if (name == names[k]) return k;
    for (int k = 0; k < 8; k++) begin
      if (name == $sformatf("width%0d_ps", k)) return 100 + k;
      if (name == $sformatf("flip%0d_ps", k)) return 200 + k;
    end
    return -1;
  endfunction

  task automatic read_parameters(input string path);
    int     file;
    int     found;
    int     index;
    string  line;
    string  name;
    real    value;
    bit     seen[300];

    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("cannot open the parameter file %s", path));
    while ($fgets(line, file)) begin
      if (line.len() <= 1 || line[0] == "#") continue;
      found = $sscanf(line, "%s = %f", name, value);
      if (found != 2) fail($sformatf("unparsed line in %s: %s", path, line));
      index = parameter_index(name);
      if (index < 0) fail($sformatf("unknown parameter %s in %s", name, path));
      if (seen[index]) fail($sformatf("parameter %s given twice in %s", name, path));
      seen[index] = 1'b1;
      case (index)
        0: step_ps = value;
        1: clock_path_ps = value;
        2: release_path_ps = value;
        3: freeze_path_ps = value;
        4: decision_ps = value;
        5: start_delay_ps = value;
        6: release_error_ps = value;
        7: release_tau_ns = value;
        8: edge_white_ps = value;
        9: flicker_relative = value;
        10: shared_relative = value;
        11: seed = $rtoi(value);
        12: coast_steps = value;
        default:
          if (index >= 200) flip_ps[index-200] = value;
          else width_ps[index-100] = value;
      endcase
    end
    $fclose(file);

    for (int k = 0; k < 13; k++)
      if (!seen[k]) fail($sformatf("parameter %0d missing from %s", k, path));
    for (int k = 0; k < 8; k++)
      if (!seen[100+k] || !seen[200+k]) fail($sformatf("width or flip %0d missing from %s", k, path));
    if (step_ps <= 0 || release_tau_ns <= 0) fail("step and drift time constant must be positive");

    mean_flip_ps = 0;
    for (int k = 0; k < 8; k++) mean_flip_ps += flip_ps[k] / 8.0;

    // Widths rescaled to one period of eight steps
    begin
      real total = 0;
      for (int k = 0; k < 8; k++) begin
        if (width_ps[k] <= 0) fail($sformatf("width %0d is not positive", k));
        total += width_ps[k];
      end
      boundary_at[0] = 0;
      for (int k = 0; k < 8; k++) begin
        scale[k] = 8.0 * width_ps[k] / total;
        boundary_at[k+1] = boundary_at[k] + scale[k];
      end
    end
    loaded = 1'b1;
  endtask

  // Normal draws
  function automatic real uniform();
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // Conversion state
  realtime start_at;
  realtime release_at;
  realtime stop_at;
  realtime freeze_at;
  bit      started;
  bit      stopped;
  bit      released;
  real     relative;
  real     white;
  int      conversion = 0;
  int      epoch = 0;

  // Ring position in steps at time t (ps). Before release the ring holds fine code 0.
  // Events are late by the drift and the accumulated white noise, and the flicker and
  // shared-line draws scale every step of the conversion alike.
  function automatic real position_at(input realtime t, input bit with_noise);
    real since;
    real late;
    real steps;
    real period;
    real into_period;
    int  k;

    if (!released) return 0.0;
    if (stopped && t > freeze_at) t = freeze_at;
    since = t - release_at;
    if (since <= 0) return 0.0;

    late = release_error_ps * $exp(-since / (1000.0 * release_tau_ns));
    steps = (since - start_delay_ps - late) / step_ps;
    if (with_noise) begin
      if (steps > 0) steps -= white * edge_white_ps * $sqrt(steps) / step_ps;
      steps /= 1.0 + relative;
    end
    if (steps <= 0) return 0.0;

    period = $floor(steps / 8.0);
    into_period = steps - 8.0 * period;
    k = 0;
    while (k < 7 && into_period >= boundary_at[k+1]) k++;
    return 8.0 * period + k + (into_period - boundary_at[k]) / scale[k];
  endfunction

  // The time at which the noisy position reaches `target`, the inverse of position_at.
  // The drift is solved by a few fixed-point passes, because it is small once the
  // first inner wrap comes.
  function automatic realtime time_of(input real target);
    real period;
    real fraction;
    real steps;
    real root;
    real raw;
    real since;
    real next;
    int  k;

    period = $floor(target / 8.0);
    k = int'($floor(target - 8.0 * period));
    fraction = target - 8.0 * period - k;
    steps = 8.0 * period + boundary_at[k] + fraction * scale[k];
    raw = steps;
    if (noise) begin
      root = 0.5 * (white * edge_white_ps / step_ps
                    + $sqrt((white * edge_white_ps / step_ps) ** 2 + 4.0 * steps * (1.0 + relative)));
      raw = root * root;
    end
    since = start_delay_ps + raw * step_ps;
    for (int pass = 0; pass < 20; pass++) begin
      next = start_delay_ps + raw * step_ps + release_error_ps * $exp(-since / (1000.0 * release_tau_ns));
      if (next - since < 0.001 && since - next < 0.001) return release_at + next;
      since = next;
    end
    $display("model: the drift does not converge at position %.3f", target);
    $fatal(1);
    return release_at + since;
  endfunction

  // Johnson state of an inner count
  function automatic logic [7:0] johnson(input int count);
    logic [7:0] state;
    for (int i = 0; i < 8; i++) state[i] = (count <= 8) ? (i < count) : (i >= count - 8);
    return state;
  endfunction

  // Latch k reads 1 when its pair last crossed upwards (boundary k) rather than downwards
  // (boundary k+4). Its flip time holds for the upward crossing. An input offset moves the
  // downward crossing the other way about the mean flip, so that one is judged at its
  // mirror time.
  function automatic logic decision(input int k, input real rising, input real falling);
    real up;
    real down;
    up = 8.0 * $floor((rising - k) / 8.0) + k;
    down = 8.0 * $floor((falling - k - 4) / 8.0) + k + 4;
    return up > down;
  endfunction

  // Front end and conversion
  task automatic clear();
    epoch++;
    started = 1'b0;
    stopped = 1'b0;
    released = 1'b0;
    stop_q = 1'b0;
    lp = '1;
    ln = '1;
    q = '0;
    h = 1'b0;
    g = 1'b0;
  endtask

  initial clear();
  always @(posedge arm or negedge enable) clear();

  always @(posedge start)
    if (armed && !started) begin
      int this_epoch;
      if (!loaded) fail("no parameters loaded");
      started = 1'b1;
      start_at = $realtime;
      conversion++;
      this_epoch = epoch;
      relative = noise ? flicker_relative * gaussian() + shared_relative * gaussian() : 0.0;
      white = noise ? gaussian() : 0.0;
      #(release_path_ps);
      // An arm in between aborts, and a Stop that came first holds the ring still.
      if (started && epoch == this_epoch && (!stopped || freeze_at > $realtime)) begin
        release_at = $realtime;
        released = 1'b1;
      end
    end

  // The overflow sets the Stop flop, through the same sample and freeze paths.
  always @(posedge stop or posedge ovf)
    if (armed && !stopped) begin
      stopped = 1'b1;
      stop_at = $realtime;
      freeze_at = stop_at + freeze_path_ps;
      fork
        sample(stop_at + clock_path_ps, epoch);
        freeze(epoch);
      join_none
    end

  task automatic sample(input realtime at, input int this_epoch);
    logic [7:0] decided;
    #(at - $realtime);
    if (!stopped || epoch != this_epoch) return;
    stop_q = 1'b1;
    for (int k = 0; k < 8; k++)
      decided[k] = decision(k, position_at(at + flip_ps[k], noise),
                            position_at(at + 2.0 * mean_flip_ps - flip_ps[k], noise));
    #(decision_ps);
    if (!stopped || epoch != this_epoch) return;
    lp = decided;
    ln = ~decided;
  endtask

  // The transition in flight when run falls still finishes, so the counters see the
  // ring come to rest coast_steps after its position at the freeze.
  function automatic real rest_position();
    return position_at(freeze_at, noise) + coast_steps;
  endfunction

  task automatic freeze(input int this_epoch);
    real        final_position;
    int         count;
    logic [7:0] state;
    #(freeze_at - $realtime);
    if (!stopped || epoch != this_epoch) return;
    final_position = rest_position();
    count = int'($floor(final_position / 8.0)) % 16;
    state = johnson(count);
    q[6:0] = state[6:0];
    h = int'($floor((final_position + 4.0) / 8.0)) % 2;
    g = int'($floor((final_position + 64.0) / 128.0)) % 2;
  endtask

  // Last inner stage at its real times: up at inner 7 to 8, down at the wrap. Each
  // release starts its own thread, which ends with its conversion.
  always @(posedge released) begin
    fork
      wraps(epoch);
    join_none
  end

  task automatic wraps(input int this_epoch);
    realtime edge_at;

    for (int index = 1; ; index++) begin
      // odd index: inner 7 to 8, even index: the wrap
      edge_at = time_of(64.0 * index);
      if (edge_at > $realtime) #(edge_at - $realtime);
      if (!released || epoch != this_epoch) return;
      if (stopped && 64.0 * index > rest_position()) return;
      q[7] = index % 2;
    end
  endtask

  // Closed-form answers for the testbench: the position at the sample instant and the
  // code that an exact readout of it gives.
  function automatic real sample_position(input bit with_noise);
    return position_at(stop_at + clock_path_ps, with_noise);
  endfunction

endmodule
