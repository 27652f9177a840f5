`timescale 1ns / 1ps

// a tone at the input with the dac at mid-scale, as in the receiver's own small-signal run, at either step
module tone_tb;

  real        photocurrent = 0.0;
  logic [6:0] code = 7'd64;
  logic       half = 1'b0;
  logic       en = 1'b1;
  logic       step = 1'b0;
  logic       cmp_clk = 1'b0;
  logic       cmp;
  real        differential;

  string parameters;
  string output_path;
  real   frequency;
  real   amplitude;
  int    cycles;
  int    selected;

  localparam real pi = 3.141592653589793;

  neebal_model #(.NOISE(1'b0)) model (.*);

  initial begin
    int  file;
    real period;
    real sample;
    real start;

    if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("output=%s", output_path) ||
        !$value$plusargs("frequency=%f", frequency) || !$value$plusargs("amplitude=%f", amplitude) ||
        !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("step=%d", selected))
      $fatal(1, "tone_tb: needs +parameters +output +frequency +amplitude +cycles +step");
    step = selected != 0;
    model.read_parameters(parameters);

    // settle for 200 ns, then record whole periods at 100 samples each
    period = 1.0e9 / frequency;
    sample = period / 100.0;
    start = 200.0;
    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "tone_tb: cannot write %s", output_path);
    while ($realtime < start + cycles * period + sample) begin
      #(sample);
      photocurrent = amplitude * $sin(2.0 * pi * frequency * $realtime * 1.0e-9);
      if ($realtime >= start) $fdisplay(file, "%.6e %.9e", $realtime * 1.0e-9, differential);
    end
    $fclose(file);
    $finish;
  end

endmodule
