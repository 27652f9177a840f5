`timescale 1ns / 1ps

// the search RTL calibrating the model, with its noise, at every imbalance of a list at either step
module sweep_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal = 1'b0;
  logic       cmp;
  logic [6:0] code;
  logic       half;
  logic       en;
  logic       cmp_clk;
  logic       done;
  logic       step = 1'b0;
  real        photocurrent = 0.0;
  real        differential;

  neebal_cal search (.*);
  neebal_model #(.TIME_STEP(0.5), .SEED(3)) model (.*);

  always #500 clk = ~clk;

  initial begin
    string parameters;
    real   first;
    real   last;
    real   spacing;
    int    count;
    int    selected;

    if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("first=%f", first) ||
        !$value$plusargs("last=%f", last) || !$value$plusargs("spacing=%f", spacing) ||
        !$value$plusargs("step=%d", selected))
      $fatal(1, "sweep_tb: needs +parameters +first +last +spacing, currents in uA, and +step");
    step = selected != 0;
    model.read_parameters(parameters);
    #1 rst_n = 1'b0;
    #200 rst_n = 1'b1;

    $display("# imbalance_ua code residual_ua");
    count = int'((last - first) / spacing) + 1;
    for (int index = 0; index < count; index++) begin
      real imbalance;
      real residual;
      int  cycles;

      imbalance = (first + index * spacing) * 1e-6;
      photocurrent = imbalance;
      @(negedge clk);
      cal = 1'b1;
      repeat (2) @(negedge clk);
      cal = 1'b0;
      cycles = 0;
      while (done !== 1'b0 && cycles < 20) begin
        @(posedge clk);
        cycles++;
      end
      while (done !== 1'b1 && cycles < 20) begin
        @(posedge clk);
        cycles++;
      end
      repeat (2) @(posedge clk);

      // residual without the noise, as the output's settled mean would show it
      residual = photocurrent + model.injected + model.input_offset[selected != 0];
      if (done !== 1'b1) $display("%.3f none %.6f", imbalance * 1e6, residual * 1e6);
      else $display("%.3f %0d %.6f", imbalance * 1e6, code, residual * 1e6);
    end
    $finish;
  end

endmodule
