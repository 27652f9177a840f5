`timescale 1ns / 1ps

// both searches of the dual logic calibrating two real-number models at once, over the corners'
// parameter files, both steps, independent mismatch draws and a different imbalance in each channel;
// each code is checked against the search carried out on its own plant's numbers, and the two searches
// must start, step and finish on the same clock edges
module dual_model_plant_tb #(
  parameter bit  NOISE     = 1'b0,
  parameter real TIME_STEP = 0.5,
  parameter int  DRAWS     = 2,
  parameter int  PAIRS     = 13
);

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal = 1'b0;
  logic       cmp_a;
  logic       cmp_b;
  logic [6:0] code_a;
  logic       half_a;
  logic       en_a;
  logic       cmp_clk_a;
  logic       done_a;
  logic [6:0] code_b;
  logic       half_b;
  logic       en_b;
  logic       cmp_clk_b;
  logic       done_b;
  logic       step = 1'b0;
  real        photocurrent_a = 0.0;
  real        photocurrent_b = 0.0;
  real        differential_a;
  real        differential_b;

  int passed = 0;
  int failed = 0;
  int strobes_a = 0;
  int strobes_b = 0;
  int apart = 0;
  real first_strobe_a;
  real first_strobe_b;

  // channel B takes the imbalance six places further on, so that every pair differs
  real imbalances [13] = '{-63.0e-6, -60.0e-6, -45.0e-6, -30.0e-6, -15.0e-6, -7.5e-6, 0.0,
                           7.5e-6, 15.0e-6, 30.0e-6, 45.0e-6, 60.0e-6, 63.0e-6};

  neebal_dual_cal search (.*);

  model_channel #(.NOISE(NOISE), .TIME_STEP(TIME_STEP), .NOISE_SEED(5), .DRAW_SEED(11)) channel_a (
    .photocurrent (photocurrent_a),
    .code         (code_a),
    .half         (half_a),
    .en           (en_a),
    .step         (step),
    .cmp_clk      (cmp_clk_a),
    .cmp          (cmp_a),
    .differential (differential_a)
  );

  model_channel #(.NOISE(NOISE), .TIME_STEP(TIME_STEP), .NOISE_SEED(7), .DRAW_SEED(23)) channel_b (
    .photocurrent (photocurrent_b),
    .code         (code_b),
    .half         (half_b),
    .en           (en_b),
    .step         (step),
    .cmp_clk      (cmp_clk_b),
    .cmp          (cmp_b),
    .differential (differential_b)
  );

  always #500 clk = ~clk;

  always @(posedge cmp_clk_a) begin
    strobes_a++;
    if (strobes_a == 1) first_strobe_a = $realtime;
  end

  always @(posedge cmp_clk_b) begin
    strobes_b++;
    if (strobes_b == 1) first_strobe_b = $realtime;
  end

  // the two channels' control outputs, sampled every 50 ns between clock edges, which is ten samples
  // in every half cycle; finer sampling cost a fifth of the run
  initial begin
    #5;
    forever begin
      if ({half_a, en_a, cmp_clk_a, done_a} !== {half_b, en_b, cmp_clk_b, done_b} || strobes_a != strobes_b) apart++;
      #50;
    end
  end

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  // without noise each code must be exactly its plant's own; with noise, where the noise can turn a
  // near tie, the residual within range is held to the specification's 2 uA, as in the single
  // channel's testbench
  function automatic bit code_ok(input int code, input int expected, input real residual);
    if (!NOISE) return code == expected;
    if (expected > 0 && expected < 127) return residual < 2.0e-6 && residual > -2.0e-6;
    return 1'b1;
  endfunction

  task automatic calibrate(input string name, input real imbalance_a, input real imbalance_b);
    int  cycles;
    int  done_cycle_a;
    int  done_cycle_b;
    int  expected_a;
    int  expected_b;
    real residual_a;
    real residual_b;
    bit  ok;

    photocurrent_a = imbalance_a;
    photocurrent_b = imbalance_b;
    @(negedge clk);
    strobes_a = 0;
    strobes_b = 0;
    apart = 0;
    first_strobe_a = -1.0;
    first_strobe_b = -1.0;
    cal = 1'b1;
    repeat (2) @(negedge clk);
    cal = 1'b0;

    // cycles from the end of the pulse until each done rises again, once both have dropped
    cycles = 0;
    done_cycle_a = -1;
    done_cycle_b = -1;
    while ((done_a !== 1'b0 || done_b !== 1'b0) && cycles < 20) begin
      @(posedge clk);
      #1 cycles++;
    end
    while ((done_cycle_a < 0 || done_cycle_b < 0) && cycles < 20) begin
      @(posedge clk);
      #1 cycles++;
      if (done_cycle_a < 0 && done_a === 1'b1) done_cycle_a = cycles;
      if (done_cycle_b < 0 && done_b === 1'b1) done_cycle_b = cycles;
    end
    repeat (2) @(posedge clk);
    #1;

    expected_a = channel_a.expected_code();
    expected_b = channel_b.expected_code();
    residual_a = channel_a.residual();
    residual_b = channel_b.residual();
    ok = done_a === 1'b1 && half_a === 1'b1 && en_a === 1'b1 && strobes_a == 7 && done_cycle_a > 0 && cycles <= 11;
    ok &= done_b === 1'b1 && half_b === 1'b1 && en_b === 1'b1 && strobes_b == 7 && done_cycle_b > 0;
    ok &= code_ok(int'(code_a), expected_a, residual_a) && code_ok(int'(code_b), expected_b, residual_b);

    // in step: first strobe, every strobe and done on the same edges
    ok &= done_cycle_a == done_cycle_b && first_strobe_a == first_strobe_b && apart == 0;
    report(name, ok, $sformatf({"A: code %0d, expected %0d, residual %.3f uA, %0d strobes, done at cycle %0d; ",
                                "B: code %0d, expected %0d, residual %.3f uA, %0d strobes, done at cycle %0d; ",
                                "first strobes at %.1f and %.1f ns, %0d samples apart"},
                               code_a, expected_a, residual_a * 1e6, strobes_a, done_cycle_a,
                               code_b, expected_b, residual_b * 1e6, strobes_b, done_cycle_b,
                               first_strobe_a, first_strobe_b, apart));
  endtask

  initial begin
    int    list;
    string path;
    int    plants;

    if (!$value$plusargs("plants=%s", path)) $fatal(1, "dual_model_plant_tb: needs +plants=FILE");
    list = $fopen(path, "r");
    if (list == 0) $fatal(1, "dual_model_plant_tb: cannot open %s", path);

    #1 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    plants = 0;
    while ($fgets(path, list)) begin
      if (path.len() > 0 && path[path.len() - 1] == "\n") path = path.substr(0, path.len() - 2);
      if (path.len() == 0) continue;
      plants++;
      for (int selected = 0; selected < 2; selected++)
        for (int draw = 0; draw <= DRAWS; draw++) begin

          // draw 0 is the corner as it stands in both channels
          step = selected[0];
          channel_a.load(path, selected, draw > 0);
          channel_b.load(path, selected, draw > 0);
          #1;
          for (int index = 0; index < PAIRS; index++)
            calibrate($sformatf("%s step %0d draw %0d at %.1f and %.1f uA", path, selected, draw,
                                imbalances[index] * 1e6, imbalances[(index + 6) % 13] * 1e6),
                      imbalances[index], imbalances[(index + 6) % 13]);
        end
    end
    $fclose(list);
    if (plants == 0) report("plants", 1'b0, "the plant list is empty");

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
