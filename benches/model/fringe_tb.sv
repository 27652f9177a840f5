`timescale 1ns / 1ps

// fringes of reflectors at several depths on a balanced input, after calibration at code 64,
// sampled at the output with the model's noise
module fringe_tb;

  real        photocurrent = 0.0;
  logic [6:0] code = 7'd64;
  logic       half = 1'b0;
  logic       en = 1'b1;
  logic       cmp_clk = 1'b0;
  logic       cmp;
  real        differential;

  // reflectors: fringe frequency and amplitude
  real frequencies [7] = '{10.0e6, 100.0e6, 200.0e6, 300.0e6, 500.0e6, 700.0e6, 800.0e6};
  real amplitudes [7] = '{5.0e-6, 2.0e-6, 1.0e-6, 0.5e-6, 0.2e-6, 0.1e-6, 0.05e-6};

  localparam real pi = 3.141592653589793;
  localparam real step = 0.02;

  neebal_model #(.TIME_STEP(step), .SEED(9)) model (.*);

  initial begin
    string parameters;
    string output_path;
    real   sample;
    int    samples;
    int    file;

    if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("output=%s", output_path) ||
        !$value$plusargs("sample=%f", sample) || !$value$plusargs("samples=%d", samples))
      $fatal(1, "fringe_tb: needs +parameters +output +sample (ns) +samples");
    model.read_parameters(parameters);
    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "fringe_tb: cannot write %s", output_path);

    // 100 ns to settle, then one sample a period
    fork
      forever begin
        #(step);
        photocurrent = 0.0;
        foreach (frequencies[index])
          photocurrent += amplitudes[index] * $sin(2.0 * pi * frequencies[index] * $realtime * 1.0e-9);
      end
      begin
        #100;
        for (int index = 0; index < samples; index++) begin
          #(sample);
          $fdisplay(file, "%.9e", differential);
        end
        $fclose(file);
        $finish;
      end
    join
  end

endmodule
