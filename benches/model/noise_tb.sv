`timescale 1ns / 1ps

// the model's output with its own noise alone, at code 64 and either step, one sample a model step
module noise_tb #(
  parameter real TIME_STEP = 0.25
);

  real        photocurrent = 0.0;
  logic [6:0] code = 7'd64;
  logic       half = 1'b0;
  logic       en = 1'b1;
  logic       step = 1'b0;
  logic       cmp_clk = 1'b0;
  logic       cmp;
  real        differential;

  neebal_model #(.TIME_STEP(TIME_STEP), .SEED(13)) model (.*);

  initial begin
    string parameters;
    string output_path;
    int    samples;
    int    selected;
    int    file;

    if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("output=%s", output_path) ||
        !$value$plusargs("samples=%d", samples) || !$value$plusargs("step=%d", selected))
      $fatal(1, "noise_tb: needs +parameters +output +samples +step");
    step = selected != 0;
    model.read_parameters(parameters);
    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "noise_tb: cannot write %s", output_path);

    // 200 ns to settle, then the samples half a step off the model's updates
    #(200.0 + 0.5 * TIME_STEP);
    for (int index = 0; index < samples; index++) begin
      $fdisplay(file, "%.6e", differential);
      #(TIME_STEP);
    end
    $fclose(file);
    $finish;
  end

endmodule
