`timescale 1ns / 1ps

// the search RTL calibrating the model, with its noise, while the imbalance ramps from CAL until DONE
module drift_tb;

  // rates and start imbalances
  real rates [$];
  real starts [$];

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
  real        rate = 0.0;
  bit         ramping = 1'b0;

  neebal_cal search (.*);
  neebal_model #(.TIME_STEP(0.5), .SEED(7)) model (.*);

  always #500 clk = ~clk;

  // rate in A/ns, applied every nanosecond
  always #1 if (ramping) photocurrent += rate;

  initial begin
    string parameters;
    string start_list;
    real   highest;
    real   increment;
    real   start;
    int    list;

    if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("starts=%s", start_list) ||
        !$value$plusargs("highest=%f", highest) || !$value$plusargs("increment=%f", increment))
      $fatal(1, "drift_tb: needs +parameters, +starts=FILE of start imbalances in uA, +highest +increment of the rate in uA/us");
    model.read_parameters(parameters);
    list = $fopen(start_list, "r");
    if (list == 0) $fatal(1, "drift_tb: cannot open %s", start_list);
    while (!$feof(list))
      if ($fscanf(list, "%f\n", start) == 1) starts.push_back(start);
    $fclose(list);
    if (starts.size() == 0) $fatal(1, "drift_tb: no start imbalance in %s", start_list);
    #1 rst_n = 1'b0;
    #200 rst_n = 1'b1;

    for (real value = increment; value <= highest * (1.0 + 1e-9); value += increment) begin
      rates.push_back(value);
      rates.push_back(-value);
    end

    $display("# rate_ua_per_us start_ua code residual_ua");
    foreach (rates[rate_index])
      foreach (starts[start_index]) begin
        real residual;
        int  cycles;

        photocurrent = starts[start_index] * 1e-6;
        rate = rates[rate_index] * 1e-9;
        @(negedge clk);
        cal = 1'b1;
        ramping = 1'b1;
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
        ramping = 1'b0;
        repeat (2) @(posedge clk);

        // residual without the noise, at the imbalance that DONE found
        residual = photocurrent + model.injected + model.input_offset[0];
        if (done !== 1'b1) $display("%.3f %.3f none %.6f", rates[rate_index], starts[start_index], residual * 1e6);
        else $display("%.3f %.3f %0d %.6f", rates[rate_index], starts[start_index], code, residual * 1e6);
      end
    $finish;
  end

endmodule
