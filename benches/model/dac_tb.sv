`timescale 1ns / 1ps

// the model's dac at every code, half step off and on, with EN high
module dac_tb;

  real        photocurrent = 0.0;
  logic [6:0] code = '0;
  logic       half = 1'b0;
  logic       en = 1'b1;
  logic       step = 1'b0;
  logic       cmp_clk = 1'b0;
  logic       cmp;
  real        differential;
  string      parameters;

  neebal_model #(.NOISE(1'b0)) model (.*);

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "dac_tb: needs +parameters=FILE");
    model.read_parameters(parameters);
    $display("# code current_ua current_half_ua");
    for (int value = 0; value < 128; value++) begin
      code = value[6:0];
      half = 1'b0;
      #1 $write("%0d %.6f", value, model.injected * 1e6);
      half = 1'b1;
      #1 $display(" %.6f", model.injected * 1e6);
    end
    $finish;
  end

endmodule
