`timescale 1ns / 1ps

// every figure comes from a parameter file that benches/model.tcl writes from block runs at one corner;
// a bench may load another file later through read_parameters
module neebal_model #(
  parameter string PARAMETERS = "",
  parameter int    SEED       = 1,
  parameter bit    NOISE      = 1'b1,
  parameter real   STEP       = 0.01
) (
  input  real        photocurrent,
  input  logic [6:0] code,
  input  logic       half,
  input  logic       en,
  input  logic       cmp_clk,
  output logic       cmp,
  output real        differential
);

  // block-run parameters, SI units
  real transimpedance;
  real natural_frequency;
  real quality;
  real saturation;
  real noise_density;
  real input_offset;
  real fixed_source;
  real weight [7];
  real half_step;
  real comparator_offset;

  // state
  real  injected;
  real  noise;
  real  net;
  real  limited;
  real  slope;
  real  decay [2][2];
  int   seed = SEED;
  bit   loaded = 1'b0;
  event plant_changed;

  localparam real pi = 3.141592653589793;

  initial begin
    if (PARAMETERS != "") read_parameters(PARAMETERS);
    differential = 0.0;
    slope = 0.0;
    noise = 0.0;
    cmp = 1'b0;
  end

  // dac: a fixed source into IN less the weighted sinks, nothing while EN is low
  function automatic real dac_current();
    real current;

    if (!en) return 0.0;
    current = fixed_source - (half ? half_step : 0.0);
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (code[bit_index]) current -= weight[bit_index];
    return current;
  endfunction

  // a bench that edits the parameters in place raises plant_changed
  always @(code or half or en or plant_changed) injected = dac_current();

  // two poles, v'' = w0^2 (u - v) - (w0 / q) v', stepped exactly for an input u held over the step:
  // (v - u, v') <- exp(A dt) (v - u, v') with A = [0 1; -w0^2 -w0/q]
  function automatic void discretise();
    real dt;
    real w0;
    real sigma;
    real discriminant;
    real root;
    real even;
    real odd;

    dt = STEP * 1e-9;
    w0 = 2.0 * pi * natural_frequency;
    sigma = w0 / (2.0 * quality);
    discriminant = sigma * sigma - w0 * w0;
    if (discriminant > 0.0) begin
      root = $sqrt(discriminant);
      even = 0.5 * ($exp(root * dt) + $exp(-root * dt));
      odd = 0.5 * ($exp(root * dt) - $exp(-root * dt)) / root;
    end else if (discriminant < 0.0) begin
      root = $sqrt(-discriminant);
      even = $cos(root * dt);
      odd = $sin(root * dt) / root;
    end else begin
      even = 1.0;
      odd = dt;
    end
    decay[0][0] = $exp(-sigma * dt) * (even + sigma * odd);
    decay[0][1] = $exp(-sigma * dt) * odd;
    decay[1][0] = -$exp(-sigma * dt) * w0 * w0 * odd;
    decay[1][1] = $exp(-sigma * dt) * (even - sigma * odd);
  endfunction

  // chain
  // white input noise over the step's Nyquist band, then the static limit of the gain stage, then the poles
  always #(STEP) if (loaded) begin
    real error;

    if (NOISE) noise = noise_density * $sqrt(0.5e9 / STEP) * $dist_normal(seed, 0, 1000000) / 1.0e6;
    net = photocurrent + injected + input_offset + noise;
    limited = saturation * $tanh(transimpedance * net / saturation);
    error = differential - limited;
    differential = limited + decay[0][0] * error + decay[0][1] * slope;
    slope = decay[1][0] * error + decay[1][1] * slope;
  end

  // comparator, referred to the output pins
  always @(posedge cmp_clk) cmp <= differential > comparator_offset;

  // one "name value" pair a line, SI units, '#' starts a comment line
  task automatic read_parameters(input string path);
    string names [16] = '{"transimpedance_ohm", "natural_frequency_hz", "quality", "saturation_v",
                          "noise_density_a", "input_offset_a", "fixed_source_a", "half_step_a",
                          "comparator_offset_v", "weight0_a", "weight1_a", "weight2_a", "weight3_a",
                          "weight4_a", "weight5_a", "weight6_a"};
    real         values [16];
    logic [15:0] found;
    int          file;
    int          known;
    string       line;
    string       name;
    real         value;

    found = '0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "neebal_model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "neebal_model: unreadable line '%s' in %s", line, path);
      known = 0;
      for (int index = 0; index < 16; index++)
        if (name == names[index]) begin
          values[index] = value;
          found[index] = 1'b1;
          known = 1;
        end
      if (!known) $fatal(1, "neebal_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    if (found !== '1) $fatal(1, "neebal_model: %s lacks parameters (found %b)", path, found);

    transimpedance = values[0];
    natural_frequency = values[1];
    quality = values[2];
    saturation = values[3];
    noise_density = values[4];
    input_offset = values[5];
    fixed_source = values[6];
    half_step = values[7];
    comparator_offset = values[8];
    for (int bit_index = 0; bit_index < 7; bit_index++) weight[bit_index] = values[9 + bit_index];
    discretise();
    loaded = 1'b1;
    -> plant_changed;
  endtask

endmodule
