`timescale 1ps / 1ps

// d_cosim wrapper around the routed netlist, annotated with the SDF of one corner

module tailtimer_cosim (
    input  logic [28:0] digital_in,
    output logic [13:0] digital_out
);

  logic [13:0] core_out;

  tailtimer_logic logic_core (
      .arm   (digital_in[0]),
      .enable(digital_in[1]),
      .stop_q(digital_in[2]),
      .lp    (digital_in[10:3]),
      .ln    (digital_in[18:11]),
      .q     (digital_in[26:19]),
      .h     (digital_in[27]),
      .g     (digital_in[28]),
      .armed (core_out[0]),
      .ovf   (core_out[1]),
      .ready (core_out[2]),
      .code  (core_out[13:3])
  );

  // d_cosim drops an output change that comes within its output delay
  // (10 ps) of the next one, as the code bits do when arm clears them. The
  // outputs therefore move on a 20 ps grid, which adds at most 20 ps to
  // every delay.
  always #20 digital_out = core_out;

  // Icarus only warns about an SDF file that it cannot open and then runs
  // with the models' own zero delays, so we stop here instead.
  integer sdf_file;

  initial begin
    sdf_file = $fopen(`COSIM_SDF, "r");
    if (sdf_file == 0) $fatal(1, "cannot open the SDF file %s", `COSIM_SDF);
    $fclose(sdf_file);
    $sdf_annotate(`COSIM_SDF, logic_core);
  end

  // Switching of every gate pin for the power bench, into the run folder
  initial
    if ($test$plusargs("vcd")) begin
      $dumpfile("logic.vcd");
      $dumpvars(0, logic_core);
    end

endmodule
