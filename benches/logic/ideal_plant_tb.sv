`timescale 1ns / 1ps

module ideal_plant_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal = 1'b0;
  logic       cmp = 1'b0;
  logic [6:0] code;
  logic       half;
  logic       en;
  logic       cmp_clk;
  logic       done;

  bit clock_on = 1'b0;
  bit watching = 1'b0;

  int passed = 0;
  int failed = 0;
  logic [10:0] unknown_bits = '0;
  int strobes = 0;
  int ties = 0;
  int first_trial = -1;
  int early_strobes = 0;

  // plant, currents in units of 0.5 uA
  int imbalance = 0;
  bit inverted = 1'b0;
  bit tie_high = 1'b0;

  neebal_cal dut (.*);

  always #500 if (clock_on) clk = ~clk;

  // ideal plant
  // the decision is taken when cmp_clk rises and held until the next strobe, like the latch behind the comparator
  function automatic int net_current();
    return imbalance + 2 * (64 - int'(code)) - int'(half);
  endfunction

  always @(posedge cmp_clk) begin
    strobes++;
    if (strobes == 1) first_trial = int'(code);
    if (clk !== 1'b0) early_strobes++;
    if (net_current() == 0) ties++;
    cmp <= inverted ^ (tie_high ? net_current() >= 0 : net_current() > 0);
  end

  // unknown outputs, sampled every 10 ns
  // bits are tested one at a time because Icarus 13 reads $isunknown of a concatenation as true
  wire [10:0] outputs = {code, half, en, cmp_clk, done};

  always #10
    if (watching)
      for (int i = 0; i < 11; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits[i] = 1'b1;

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
    return code === 7'd64 && en === 1'b0 && half === 1'b0 && done === 1'b0 && cmp_clk === 1'b0;
  endfunction

  function automatic string describe();
    return $sformatf("(code=%0d half=%b en=%b cmp_clk=%b done=%b)", code, half, en, cmp_clk, done);
  endfunction

  task automatic pulse_cal();
    @(negedge clk);
    cal = 1'b1;
    repeat (2) @(negedge clk);
    cal = 1'b0;
  endtask

  // cycles until done rises, or -1 after the limit
  // a done left high by the previous search only counts once it has dropped
  task automatic wait_done(input int limit, output int cycles);
    bit dropped;

    dropped = done !== 1'b1;
    cycles = -1;
    for (int i = 1; i <= limit && cycles < 0; i++) begin
      @(posedge clk);
      #1;
      if (done === 1'b1 && dropped) cycles = i;
      if (done === 1'b0) dropped = 1'b1;
    end
  endtask

  task automatic set_plant(input int current, input bit invert, input bit high_on_tie);
    imbalance = current;
    inverted = invert;
    tie_high = high_on_tie;
  endtask

  task automatic search(input string name, input int low, input int high, input bit need_tie = 1'b0);
    int         cycles;
    logic [6:0] final_code;
    bit         ok;
    string      detail;

    strobes = 0;
    ties = 0;
    fork
      pulse_cal();
      wait_done(20, cycles);
    join
    final_code = code;
    ok = cycles > 0 && half === 1'b1 && strobes == 7 && first_trial == 64 && final_code >= low && final_code <= high;
    if (need_tie) ok &= ties > 0;

    // code holds after done
    repeat (5) @(posedge clk);
    #1;
    ok &= code === final_code && done === 1'b1 && half === 1'b1 && strobes == 7;

    detail = $sformatf("code %0d, expected %0d..%0d, first trial %0d, %0d strobes, %0d cycles, %0d ties",
                       final_code, low, high, first_trial, strobes, cycles, ties);
    report(name, ok, detail);
  endtask

  task automatic wrong_polarity(input string name, input int current, input int low, input int high);
    int cycles;

    set_plant(current, 1'b1, 1'b0);
    fork
      pulse_cal();
      wait_done(20, cycles);
    join
    report(name, cycles > 0 && (code < low || code > high), $sformatf("inverted plant reached code %0d", code));
    set_plant(0, 1'b0, 1'b0);
  endtask

  initial begin
    int cycles;
    int unknowns;
    bit ok;

    // reset with the clock stopped
    #1 rst_n = 1'b0;
    watching = 1'b1;
    #1 report("reset_async", at_reset_values(), describe());

    clock_on = 1'b1;
    strobes = 0;
    repeat (5) @(posedge clk);
    #1 report("reset_held", at_reset_values() && strobes == 0, describe());

    // release between edges
    @(negedge clk);
    #200 rst_n = 1'b1;
    #1 ok = en === 1'b0;
    @(posedge clk);
    #1 report("enable_first_edge", ok && en === 1'b1 && code === 7'd64 && done === 1'b0, describe());

    repeat (10) @(posedge clk);
    #1 report("idle_without_cal", strobes == 0 && code === 7'd64 && done === 1'b0 && en === 1'b1, describe());

    // searches
    set_plant(-120, 1'b0, 1'b0);
    search("minus_60", 3, 4);
    set_plant(15, 1'b0, 1'b0);
    search("plus_7p5", 71, 71);
    set_plant(120, 1'b0, 1'b0);
    search("plus_60", 123, 124);

    // exact ties, resolved either way
    set_plant(120, 1'b0, 1'b0);
    search("tie_plus_60_low", 123, 123, 1'b1);
    set_plant(120, 1'b0, 1'b1);
    search("tie_plus_60_high", 124, 124, 1'b1);
    set_plant(-120, 1'b0, 1'b0);
    search("tie_minus_60_low", 3, 3, 1'b1);
    set_plant(-120, 1'b0, 1'b1);
    search("tie_minus_60_high", 4, 4, 1'b1);

    // out of range
    set_plant(140, 1'b0, 1'b0);
    search("over_plus_70", 127, 127);
    set_plant(-140, 1'b0, 1'b0);
    search("over_minus_70", 0, 0);

    // comparator polarity
    wrong_polarity("inverted_minus_60", -120, 3, 4);
    wrong_polarity("inverted_plus_7p5", 15, 71, 71);
    wrong_polarity("inverted_plus_60", 120, 123, 124);

    // restart after a finished search
    set_plant(120, 1'b0, 1'b0);
    search("restart_first", 123, 124);
    set_plant(-120, 1'b0, 1'b0);
    strobes = 0;
    @(negedge clk);
    cal = 1'b1;
    repeat (3) @(posedge clk);
    #1 ok = done === 1'b0 && half === 1'b0 && code === 7'd64;
    @(negedge clk);
    #1 ok &= strobes > 0;
    @(negedge clk);
    cal = 1'b0;
    wait_done(20, cycles);
    report("restart_second", ok && cycles > 0 && code >= 3 && code <= 4 && strobes == 7,
           $sformatf("code %0d, %0d strobes", code, strobes));

    // restart in the middle of a search
    set_plant(15, 1'b0, 1'b0);
    fork
      pulse_cal();
      wait_done(20, cycles);
    join_none
    repeat (5) @(posedge clk);
    disable fork;
    set_plant(120, 1'b0, 1'b0);
    @(negedge clk);
    cal = 1'b1;
    repeat (3) @(posedge clk);
    #1 strobes = 0;
    @(negedge clk);
    cal = 1'b0;
    wait_done(20, cycles);
    report("restart_mid_search", cycles > 0 && code >= 123 && code <= 124 && strobes == 7,
           $sformatf("code %0d, %0d strobes", code, strobes));

    // reset in the middle of a search
    set_plant(120, 1'b0, 1'b0);
    strobes = 0;
    pulse_cal();
    repeat (3) @(posedge clk);
    #250 rst_n = 1'b0;
    #1 ok = at_reset_values();
    strobes = 0;
    repeat (4) @(posedge clk);
    #1 report("reset_mid_search", ok && at_reset_values() && strobes == 0, describe());
    @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #1 report("idle_after_reset", strobes == 0 && code === 7'd64 && done === 1'b0 && en === 1'b1, describe());
    set_plant(-120, 1'b0, 1'b0);
    search("search_after_reset", 3, 4);

    // cal high while reset is released
    @(negedge clk);
    rst_n = 1'b0;
    cal = 1'b1;
    strobes = 0;
    set_plant(15, 1'b0, 1'b0);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    wait_done(20, cycles);
    ok = cycles > 0 && code === 7'd71 && strobes == 7;
    repeat (20) @(posedge clk);
    #1 report("cal_held_through_reset", ok && strobes == 7 && code === 7'd71,
              $sformatf("code %0d, %0d strobes", code, strobes));
    cal = 1'b0;

    // run-wide checks
    report("strobe_in_low_phase", early_strobes == 0, $sformatf("%0d strobes while clk was high", early_strobes));
    unknowns = 0;
    for (int i = 0; i < 11; i++) unknowns += unknown_bits[i];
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
