`timescale 1ns / 1ps

// one channel's plant for the logic testbenches: the real-number model with its own noise seed and its
// own mismatch draws, and the search that its own numbers call for
module model_channel #(
  parameter bit  NOISE      = 1'b0,
  parameter real TIME_STEP  = 0.5,
  parameter int  NOISE_SEED = 5,
  parameter int  DRAW_SEED  = 11
) (
  input  real        photocurrent,
  input  logic [6:0] code,
  input  logic       half,
  input  logic       en,
  input  logic       step,
  input  logic       cmp_clk,
  output logic       cmp,
  output real        differential
);

  // spreads of the tt mismatch runs of make mismatch on the drawn blocks, drawn around each corner:
  // dac gain, bit weight, receiver offset at STEP low and high, and comparator offset; the bit weight's
  // 0.66% gives the mid-scale step's 0.50 uA sigma of those runs
  localparam real gain_sigma = 0.0051;
  localparam real weight_sigma = 0.0066;
  localparam real offset_sigma = 0.84e-6;
  localparam real offset_sigma_low = 1.66e-6;
  localparam real comparator_sigma = 0.36e-3;

  int seed = DRAW_SEED;

  neebal_model #(.NOISE(NOISE), .TIME_STEP(TIME_STEP), .SEED(NOISE_SEED)) model (.*);

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // the corner's parameters, then with a draw one mismatch sample of this channel
  task automatic load(input string path, input int selected, input bit draw);
    real gain;

    model.read_parameters(path);
    if (draw) begin
      gain = 1.0 + gain_sigma * normal();
      model.fixed_source *= gain;
      for (int bit_index = 0; bit_index < 7; bit_index++)
        model.weight[bit_index] *= gain * (1.0 + weight_sigma * normal());
      model.input_offset[selected] += (selected ? offset_sigma_low : offset_sigma) * normal();
      model.comparator_offset += comparator_sigma * normal();
      -> model.plant_changed;
    end
  endtask

  // net input current at a code, before the half step
  function automatic real net_at(input int trial);
    real current;

    current = photocurrent + model.input_offset[step] + model.fixed_source;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (trial[bit_index]) current -= model.weight[bit_index];
    return current;
  endfunction

  // input current at which the comparator flips, through the chain's static transfer, by bisection
  function automatic real threshold();
    real low;
    real high;
    real middle;

    low = -1.0e-6;
    high = 1.0e-6;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (model.transfer(middle) > model.comparator_offset) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic int expected_code();
    int  trial;
    int  kept;
    real flip;

    flip = threshold();
    kept = 0;
    for (int bit_index = 6; bit_index >= 0; bit_index--) begin
      trial = kept | (1 << bit_index);
      if (net_at(trial) > flip) kept = trial;
    end
    return kept;
  endfunction

  function automatic real residual();
    return net_at(int'(code)) - model.half_step;
  endfunction

endmodule
