`timescale 1ns / 1ps

module dual_ideal_plant_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal = 1'b0;
  logic       cmp_a = 1'b0;
  logic       cmp_b = 1'b0;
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

  bit clock_on = 1'b0;
  bit watching = 1'b0;

  int passed = 0;
  int failed = 0;
  logic [21:0] unknown_bits = '0;
  int strobes_a = 0;
  int strobes_b = 0;
  int first_trial_a = -1;
  int first_trial_b = -1;
  int ties_a = 0;
  int ties_b = 0;
  int early_strobes = 0;
  int apart = 0;
  int apart_total = 0;

  // plants, currents in units of 0.5 uA
  int imbalance_a = 0;
  int imbalance_b = 0;
  bit tie_high_a = 1'b0;
  bit tie_high_b = 1'b0;

  neebal_dual_cal dut (.*);

  always #500 if (clock_on) clk = ~clk;

  // ideal plants
  // each decision is taken when its comparator clock rises and held until the next strobe
  function automatic int net_a();
    return imbalance_a + 2 * (64 - int'(code_a)) - int'(half_a);
  endfunction

  function automatic int net_b();
    return imbalance_b + 2 * (64 - int'(code_b)) - int'(half_b);
  endfunction

  always @(posedge cmp_clk_a) begin
    strobes_a++;
    if (strobes_a == 1) first_trial_a = int'(code_a);
    if (clk !== 1'b0) early_strobes++;
    if (net_a() == 0) ties_a++;
    cmp_a <= tie_high_a ? net_a() >= 0 : net_a() > 0;
  end

  always @(posedge cmp_clk_b) begin
    strobes_b++;
    if (strobes_b == 1) first_trial_b = int'(code_b);
    if (clk !== 1'b0) early_strobes++;
    if (net_b() == 0) ties_b++;
    cmp_b <= tie_high_b ? net_b() >= 0 : net_b() > 0;
  end

  // unknown outputs and the two searches' control outputs, sampled every 10 ns between clock edges
  // bits are tested one at a time because Icarus 13 reads $isunknown of a concatenation as true
  wire [21:0] outputs = {code_a, half_a, en_a, cmp_clk_a, done_a, code_b, half_b, en_b, cmp_clk_b, done_b};
  wire [3:0]  control_a = {half_a, en_a, cmp_clk_a, done_a};
  wire [3:0]  control_b = {half_b, en_b, cmp_clk_b, done_b};

  initial begin
    #5;
    forever begin
      if (watching) begin
        for (int i = 0; i < 22; i++)
          if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits[i] = 1'b1;
        if (control_a !== control_b || strobes_a != strobes_b) begin
          apart++;
          apart_total++;
        end
      end
      #10;
    end
  end

  task automatic report(input string name, input bit ok, input string detail = "");
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  function automatic bit at_reset_values();
    return code_a === 7'd64 && en_a === 1'b0 && half_a === 1'b0 && done_a === 1'b0 && cmp_clk_a === 1'b0 &&
           code_b === 7'd64 && en_b === 1'b0 && half_b === 1'b0 && done_b === 1'b0 && cmp_clk_b === 1'b0;
  endfunction

  function automatic bit idle();
    return strobes_a == 0 && strobes_b == 0 && code_a === 7'd64 && code_b === 7'd64 &&
           done_a === 1'b0 && done_b === 1'b0 && en_a === 1'b1 && en_b === 1'b1;
  endfunction

  function automatic string describe();
    return $sformatf("(A: code=%0d half=%b en=%b cmp_clk=%b done=%b; B: code=%0d half=%b en=%b cmp_clk=%b done=%b)",
                     code_a, half_a, en_a, cmp_clk_a, done_a, code_b, half_b, en_b, cmp_clk_b, done_b);
  endfunction

  task automatic clear_counts();
    strobes_a = 0;
    strobes_b = 0;
    ties_a = 0;
    ties_b = 0;
    apart = 0;
  endtask

  task automatic pulse_cal();
    @(negedge clk);
    cal = 1'b1;
    repeat (2) @(negedge clk);
    cal = 1'b0;
  endtask

  // cycles until each done rises, or -1 after the limit
  // a done left high by the previous search only counts once it has dropped
  task automatic wait_done(input int limit, output int cycles_a, output int cycles_b);
    bit dropped_a;
    bit dropped_b;

    dropped_a = done_a !== 1'b1;
    dropped_b = done_b !== 1'b1;
    cycles_a = -1;
    cycles_b = -1;
    for (int i = 1; i <= limit && (cycles_a < 0 || cycles_b < 0); i++) begin
      @(posedge clk);
      #1;
      if (cycles_a < 0 && done_a === 1'b1 && dropped_a) cycles_a = i;
      if (cycles_b < 0 && done_b === 1'b1 && dropped_b) cycles_b = i;
      if (done_a === 1'b0) dropped_a = 1'b1;
      if (done_b === 1'b0) dropped_b = 1'b1;
    end
  endtask

  task automatic set_plants(input int current_a, input int current_b,
                            input bit high_on_tie_a = 1'b0, input bit high_on_tie_b = 1'b0);
    imbalance_a = current_a;
    imbalance_b = current_b;
    tie_high_a = high_on_tie_a;
    tie_high_b = high_on_tie_b;
  endtask

  // both searches from one cal pulse, each checked against its own plant, and both in step
  task automatic search(input string name, input int low_a, input int high_a, input int low_b, input int high_b,
                        input bit need_tie = 1'b0);
    int         cycles_a;
    int         cycles_b;
    logic [6:0] final_a;
    logic [6:0] final_b;
    bit         ok;
    string      detail;

    clear_counts();
    fork
      pulse_cal();
      wait_done(20, cycles_a, cycles_b);
    join
    final_a = code_a;
    final_b = code_b;
    ok = cycles_a > 0 && cycles_a == cycles_b && half_a === 1'b1 && half_b === 1'b1 &&
         strobes_a == 7 && strobes_b == 7 && first_trial_a == 64 && first_trial_b == 64 &&
         final_a >= low_a && final_a <= high_a && final_b >= low_b && final_b <= high_b;
    if (need_tie) ok &= ties_a > 0 && ties_b > 0;

    // codes hold after done
    repeat (5) @(posedge clk);
    #1;
    ok &= code_a === final_a && code_b === final_b && done_a === 1'b1 && done_b === 1'b1 &&
          strobes_a == 7 && strobes_b == 7 && apart == 0;

    detail = $sformatf({"A: code %0d, expected %0d..%0d, first trial %0d, %0d strobes, %0d cycles, %0d ties; ",
                        "B: code %0d, expected %0d..%0d, first trial %0d, %0d strobes, %0d cycles, %0d ties; ",
                        "%0d samples apart"},
                       final_a, low_a, high_a, first_trial_a, strobes_a, cycles_a, ties_a,
                       final_b, low_b, high_b, first_trial_b, strobes_b, cycles_b, ties_b, apart);
    report(name, ok, detail);
  endtask

  initial begin
    int cycles_a;
    int cycles_b;
    int unknowns;
    bit ok;

    // reset with the clock stopped
    #1 rst_n = 1'b0;
    watching = 1'b1;
    #1 report("reset_async", at_reset_values(), describe());

    clock_on = 1'b1;
    clear_counts();
    repeat (5) @(posedge clk);
    #1 report("reset_held", at_reset_values() && strobes_a == 0 && strobes_b == 0, describe());

    // release between edges
    @(negedge clk);
    #200 rst_n = 1'b1;
    #1 ok = en_a === 1'b0 && en_b === 1'b0;
    @(posedge clk);
    #1 report("enable_first_edge", ok && en_a === 1'b1 && en_b === 1'b1 && code_a === 7'd64 && code_b === 7'd64 &&
              done_a === 1'b0 && done_b === 1'b0, describe());

    repeat (10) @(posedge clk);
    #1 report("idle_without_cal", idle(), describe());

    // searches to different codes, each against its own plant
    set_plants(120, -120);
    search("plus_60_minus_60", 123, 124, 3, 4);
    set_plants(-120, 15);
    search("minus_60_plus_7p5", 3, 4, 71, 71);
    set_plants(15, 120);
    search("plus_7p5_plus_60", 71, 71, 123, 124);
    set_plants(0, 0);
    search("both_balanced", 63, 64, 63, 64);

    // exact ties, resolved a different way in each channel
    set_plants(120, -120, 1'b0, 1'b1);
    search("tie_low_a_high_b", 123, 123, 4, 4, 1'b1);
    set_plants(-120, 120, 1'b1, 1'b0);
    search("tie_high_a_low_b", 4, 4, 123, 123, 1'b1);

    // out of range in opposite directions
    set_plants(140, -140);
    search("over_plus_70_minus_70", 127, 127, 0, 0);
    set_plants(-140, 140);
    search("over_minus_70_plus_70", 0, 0, 127, 127);

    // restart after a finished search
    set_plants(120, -120);
    search("restart_first", 123, 124, 3, 4);
    set_plants(-120, 120);
    clear_counts();
    @(negedge clk);
    cal = 1'b1;
    repeat (3) @(posedge clk);
    #1 ok = done_a === 1'b0 && done_b === 1'b0 && half_a === 1'b0 && half_b === 1'b0 &&
            code_a === 7'd64 && code_b === 7'd64;
    @(negedge clk);
    #1 ok &= strobes_a > 0 && strobes_b > 0;
    @(negedge clk);
    cal = 1'b0;
    wait_done(20, cycles_a, cycles_b);
    report("restart_second", ok && cycles_a > 0 && cycles_a == cycles_b && code_a >= 3 && code_a <= 4 &&
           code_b >= 123 && code_b <= 124 && strobes_a == 7 && strobes_b == 7 && apart == 0,
           $sformatf("codes %0d and %0d, %0d and %0d strobes, %0d samples apart", code_a, code_b, strobes_a, strobes_b, apart));

    // restart in the middle of a search
    set_plants(15, -120);
    fork
      pulse_cal();
      wait_done(20, cycles_a, cycles_b);
    join_none
    repeat (5) @(posedge clk);
    disable fork;
    set_plants(120, 15);
    @(negedge clk);
    cal = 1'b1;
    repeat (3) @(posedge clk);
    #1 clear_counts();
    @(negedge clk);
    cal = 1'b0;
    wait_done(20, cycles_a, cycles_b);
    report("restart_mid_search", cycles_a > 0 && cycles_a == cycles_b && code_a >= 123 && code_a <= 124 &&
           code_b === 7'd71 && strobes_a == 7 && strobes_b == 7 && apart == 0,
           $sformatf("codes %0d and %0d, %0d and %0d strobes, %0d samples apart", code_a, code_b, strobes_a, strobes_b, apart));

    // reset in the middle of a search
    set_plants(120, -120);
    clear_counts();
    pulse_cal();
    repeat (3) @(posedge clk);
    #250 rst_n = 1'b0;
    #1 ok = at_reset_values();
    clear_counts();
    repeat (4) @(posedge clk);
    #1 report("reset_mid_search", ok && at_reset_values() && strobes_a == 0 && strobes_b == 0, describe());
    @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #1 report("idle_after_reset", idle(), describe());
    set_plants(-120, 120);
    search("search_after_reset", 3, 4, 123, 124);

    // cal high while reset is released
    @(negedge clk);
    rst_n = 1'b0;
    cal = 1'b1;
    clear_counts();
    set_plants(15, -120);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    wait_done(20, cycles_a, cycles_b);
    ok = cycles_a > 0 && cycles_a == cycles_b && code_a === 7'd71 && code_b >= 3 && code_b <= 4;
    repeat (20) @(posedge clk);
    #1 report("cal_held_through_reset", ok && strobes_a == 7 && strobes_b == 7 && code_a === 7'd71 &&
              code_b >= 3 && code_b <= 4 && apart == 0,
              $sformatf("codes %0d and %0d, %0d and %0d strobes", code_a, code_b, strobes_a, strobes_b));
    cal = 1'b0;

    // run-wide checks
    report("strobe_in_low_phase", early_strobes == 0, $sformatf("%0d strobes while clk was high", early_strobes));
    report("in_step", apart_total == 0,
           $sformatf("the two channels' control outputs or strobe counts differed in %0d samples", apart_total));
    unknowns = 0;
    for (int i = 0; i < 22; i++) unknowns += unknown_bits[i];
    report("no_unknown_outputs", unknowns == 0, $sformatf("unknown bits %b", unknown_bits));
    $display("unknowns = %0d", unknowns);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // watchdog, by cycle count
  initial begin
    repeat (2000) @(posedge clk);
    report("watchdog", 1'b0, "bench did not finish in 2000 cycles");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
