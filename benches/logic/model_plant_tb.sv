`timescale 1ns / 1ps

// the search RTL calibrating the real-number model at both steps, over the corners' parameter files,
// drawn mismatch and imbalances across the dac range; each search is checked against the same search
// carried out on the plant's own numbers
module model_plant_tb #(
  parameter bit  NOISE     = 1'b0,
  parameter real TIME_STEP = 0.5
);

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

  int passed = 0;
  int failed = 0;
  int strobes = 0;

  // draws of the plant's mismatch at each corner and step, after the corner as it stands
  localparam int  draws = 4;

  real imbalances [13] = '{-63.0e-6, -60.0e-6, -45.0e-6, -30.0e-6, -15.0e-6, -7.5e-6, 0.0,
                           7.5e-6, 15.0e-6, 30.0e-6, 45.0e-6, 60.0e-6, 63.0e-6};

  neebal_cal search (.*);
  model_channel #(.NOISE(NOISE), .TIME_STEP(TIME_STEP), .NOISE_SEED(5), .DRAW_SEED(11)) plant (.*);

  always #500 clk = ~clk;
  always @(posedge cmp_clk) strobes++;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  task automatic calibrate(input string name, input real imbalance);
    int  cycles;
    int  expected;
    real residual;
    bit  ok;

    photocurrent = imbalance;
    @(negedge clk);
    strobes = 0;
    cal = 1'b1;
    repeat (2) @(negedge clk);
    cal = 1'b0;

    // cycles from the end of the pulse until done rises again, once it has dropped
    cycles = 0;
    while (done !== 1'b0 && cycles < 20) begin
      @(posedge clk);
      #1 cycles++;
    end
    while (done !== 1'b1 && cycles < 20) begin
      @(posedge clk);
      #1 cycles++;
    end
    repeat (2) @(posedge clk);
    #1;

    expected = plant.expected_code();
    residual = plant.residual();
    ok = done === 1'b1 && half === 1'b1 && en === 1'b1 && strobes == 7 && cycles <= 11;

    // without noise the code must be exactly the plant's own; with noise, where the noise can turn a
    // near tie, the residual within range is held to the specification's 2 uA, because a bound of
    // the plant's own step would fail on a drawn dac's differential nonlinearity rather than on the logic
    if (!NOISE) ok &= int'(code) == expected;
    else if (expected > 0 && expected < 127) ok &= residual < 2.0e-6 && residual > -2.0e-6;
    report(name, ok, $sformatf("code %0d, expected %0d, residual %.3f uA, %0d strobes, %0d cycles, done %b half %b",
                               code, expected, residual * 1e6, strobes, cycles, done, half));
  endtask

  initial begin
    int    list;
    string path;
    int    plants;

    if (!$value$plusargs("plants=%s", path)) $fatal(1, "model_plant_tb: needs +plants=FILE");
    list = $fopen(path, "r");
    if (list == 0) $fatal(1, "model_plant_tb: cannot open %s", path);

    #1 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    plants = 0;
    while ($fgets(path, list)) begin
      if (path.len() > 0 && path[path.len() - 1] == "\n") path = path.substr(0, path.len() - 2);
      if (path.len() == 0) continue;
      plants++;
      for (int selected = 0; selected < 2; selected++)
        for (int draw = 0; draw <= draws; draw++) begin
          // draw 0 is the corner as it stands
          step = selected[0];
          plant.load(path, selected, draw > 0);
          #1;
          foreach (imbalances[index])
            calibrate($sformatf("%s step %0d draw %0d at %.1f uA", path, selected, draw, imbalances[index] * 1e6),
                      imbalances[index]);
        end
    end
    $fclose(list);
    if (plants == 0) report("plants", 1'b0, "the plant list is empty");

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
