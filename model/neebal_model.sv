`timescale 1ns / 1ps

// every figure comes from a parameter file that benches/model.tcl writes from block runs at one corner;
// a bench may load another file later through read_parameters
// index 0 of a per-step figure is STEP low (the specification's step), index 1 is STEP high
module neebal_model #(
  parameter string PARAMETERS = "",
  parameter int    SEED       = 1,
  parameter bit    NOISE      = 1'b1,
  parameter real   TIME_STEP  = 0.01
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

  // block-run parameters, SI units
  real transimpedance [2];
  real natural_frequency [2];
  real quality [2];
  real limit_in [2];
  real limit_out [2];
  real sharpness_in [2];
  real sharpness_out [2];
  real noise_white [2];
  real noise_flicker [2];
  real noise_rising [2];
  real noise_shelf [2];
  real noise_shelf_corner [2];
  real input_offset [2];
  real fixed_source;
  real weight [7];
  real half_step;
  real comparator_offset;

  // flicker noise as one relaxation process a decade, from 1 kHz to 100 MHz
  localparam int  relaxations = 6;
  localparam real pi = 3.141592653589793;

  // state
  real  injected;
  real  noise;
  real  net;
  real  limited;
  real  slope;
  real  decay [2][2][2];
  real  white_scale [2];
  real  rising_scale [2];
  real  relaxation_scale [2];
  real  shelf_scale [2];
  real  relaxation [relaxations];
  real  shelf;
  real  shelf_interval = 1.0;
  real  slow_noise;
  real  drawn;
  real  previous_drawn;
  int   active = 0;
  int   seed = SEED;
  bit   loaded = 1'b0;
  event plant_changed;

  initial begin
    differential = 0.0;
    slope = 0.0;
    noise = 0.0;
    previous_drawn = 0.0;
    slow_noise = 0.0;
    shelf = 0.0;
    foreach (relaxation[index]) relaxation[index] = 0.0;
    cmp = 1'b0;
    if (PARAMETERS != "") read_parameters(PARAMETERS);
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

  // the figures of the selected step, copied when the step or the parameters change, because Icarus
  // indexes arrays slowly in the chain's loop
  real gain;
  real offset;
  real limit_high;
  real limit_low;
  real sharpness_high;
  real sharpness_low;
  real noise_now;
  real noise_before;

  // exp(A dt)
  real m00;
  real m01;
  real m10;
  real m11;

  always @(step or plant_changed) begin
    active = step === 1'b1 ? 1 : 0;
    gain = transimpedance[active];
    offset = input_offset[active];
    limit_high = limit_in[active];
    limit_low = limit_out[active];
    sharpness_high = sharpness_in[active];
    sharpness_low = sharpness_out[active];
    m00 = decay[active][0][0];
    m01 = decay[active][0][1];
    m10 = decay[active][1][0];
    m11 = decay[active][1][1];
    noise_now = white_scale[active];
    noise_before = rising_scale[active];
  end

  // static transfer of the chain at the selected step: each side of the null is a limiter
  // x / (1 + |x / limit|^sharpness)^(1 / sharpness), fitted to the transistors' DC sweep
  function automatic real transfer(input real current);
    int  index;
    real limit;
    real sharpness;

    index = active;
    limit = current > 0.0 ? limit_in[index] : limit_out[index];
    sharpness = current > 0.0 ? sharpness_in[index] : sharpness_out[index];
    return transimpedance[index] * current / $pow(1.0 + $pow($abs(current) / limit, sharpness), 1.0 / sharpness);
  endfunction

  // two poles, v'' = w0^2 (u - v) - (w0 / q) v', stepped exactly for an input u held over the step:
  // (v - u, v') <- exp(A dt) (v - u, v') with A = [0 1; -w0^2 -w0/q]
  function automatic void discretise(input int index);
    real dt;
    real w0;
    real sigma;
    real discriminant;
    real root;
    real even;
    real odd;

    dt = TIME_STEP * 1e-9;
    w0 = 2.0 * pi * natural_frequency[index];
    sigma = w0 / (2.0 * quality[index]);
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
    decay[index][0][0] = $exp(-sigma * dt) * (even + sigma * odd);
    decay[index][0][1] = $exp(-sigma * dt) * odd;
    decay[index][1][0] = -$exp(-sigma * dt) * w0 * w0 * odd;
    decay[index][1][1] = $exp(-sigma * dt) * (even - sigma * odd);
  endfunction

  // input noise current, density^2 = white^2 (1 + flicker / f + shelf / (1 + (f / corner)^2) + (f / rising)^2)
  // white and rising: one normal draw a step, n[k] = a g[k] - b g[k - 1], whose density is white with a
  // term that grows as f^2 well below the step's Nyquist frequency; $dist_normal costs Icarus some
  // microseconds, which is why the two terms share their draws
  // flicker: relaxation processes at 10^k Hz of equal variance white^2 flicker ln(10), which sum to
  // about white^2 flicker / f from 3 kHz to 30 MHz
  // shelf: one relaxation process at the corner, of variance white^2 shelf pi corner / 2
  // each relaxation process is updated at 20 times its own frequency and held in between
  for (genvar decade = 0; decade < relaxations; decade++) begin : flicker_noise
    localparam real frequency = 10.0 ** (decade + 3);
    localparam real interval = TIME_STEP > 0.05e9 / frequency ? TIME_STEP : 0.05e9 / frequency;
    localparam real retained = $exp(-2.0 * pi * frequency * interval * 1e-9);

    always #(interval) if (loaded && NOISE) begin
      real updated;

      updated = retained * relaxation[decade] +
                relaxation_scale[active] * $sqrt(1.0 - retained * retained) * normal();
      slow_noise += updated - relaxation[decade];
      relaxation[decade] = updated;
    end
  end

  always begin
    #(shelf_interval);
    if (loaded && NOISE) begin
      real retained;
      real updated;

      retained = $exp(-2.0 * pi * noise_shelf_corner[active] * shelf_interval * 1e-9);
      updated = retained * shelf + shelf_scale[active] * $sqrt(1.0 - retained * retained) * normal();
      slow_noise += updated - shelf;
      shelf = updated;
    end
  end

  // chain
  // input noise, then the static limit of the chain, then the poles
  always #(TIME_STEP) if (loaded) begin
    real error;

    if (NOISE) begin
      drawn = normal();
      noise = noise_now * drawn - noise_before * previous_drawn + slow_noise;
      previous_drawn = drawn;
    end
    net = photocurrent + injected + offset + noise;
    if (net > 0.0) limited = gain * net / $pow(1.0 + $pow(net / limit_high, sharpness_high), 1.0 / sharpness_high);
    else limited = gain * net / $pow(1.0 + $pow(-net / limit_low, sharpness_low), 1.0 / sharpness_low);
    error = differential - limited;
    differential = limited + m00 * error + m01 * slope;
    slope = m10 * error + m11 * slope;
  end

  // comparator, referred to the output pins
  always @(posedge cmp_clk) cmp <= differential > comparator_offset;

  // one "name value" pair a line, SI units, '#' starts a comment line; the names of STEP high end in _low
  // before the unit
  task automatic read_parameters(input string path);
    string stepped [13] = '{"transimpedance_ohm", "natural_frequency_hz", "quality", "limit_in_a", "limit_out_a",
                            "sharpness_in", "sharpness_out", "noise_white_a", "noise_flicker_hz",
                            "noise_rising_hz", "noise_shelf", "noise_shelf_corner_hz", "input_offset_a"};
    string shared [10] = '{"fixed_source_a", "half_step_a", "comparator_offset_v", "weight0_a", "weight1_a",
                           "weight2_a", "weight3_a", "weight4_a", "weight5_a", "weight6_a"};
    string names [36];
    real   values [36];
    bit    found [36];
    int    file;
    int    known;
    string line;
    string name;
    real   value;
    real   figure [13];

    foreach (shared[index]) names[index] = shared[index];
    foreach (stepped[index]) begin
      names[10 + 2 * index] = stepped[index];
      names[11 + 2 * index] = lower_step_name(stepped[index]);
    end
    foreach (found[index]) found[index] = 1'b0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "neebal_model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "neebal_model: unreadable line '%s' in %s", line, path);
      known = 0;
      foreach (names[index])
        if (name == names[index]) begin
          values[index] = value;
          found[index] = 1'b1;
          known = 1;
        end
      if (!known) $fatal(1, "neebal_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    foreach (names[index])
      if (!found[index]) $fatal(1, "neebal_model: %s lacks %s", path, names[index]);

    for (int index = 0; index < 2; index++) begin
      foreach (figure[item]) figure[item] = values[10 + 2 * item + index];
      transimpedance[index] = figure[0];
      natural_frequency[index] = figure[1];
      quality[index] = figure[2];
      limit_in[index] = figure[3];
      limit_out[index] = figure[4];
      sharpness_in[index] = figure[5];
      sharpness_out[index] = figure[6];
      noise_white[index] = figure[7];
      noise_flicker[index] = figure[8];
      noise_rising[index] = figure[9];
      noise_shelf[index] = figure[10];
      noise_shelf_corner[index] = figure[11];
      input_offset[index] = figure[12];
      if (limit_in[index] <= 0.0 || limit_out[index] <= 0.0 || sharpness_in[index] <= 0.0 ||
          sharpness_out[index] <= 0.0 || noise_rising[index] <= 0.0 || noise_flicker[index] < 0.0 ||
          noise_white[index] < 0.0 || noise_shelf[index] < 0.0 || noise_shelf_corner[index] <= 0.0)
        $fatal(1, "neebal_model: %s holds a limit, sharpness or noise figure out of range", path);
      discretise(index);
      scale_noise(index);
    end
    // the relaxation processes start from draws of their own spread, because the slowest settles over a millisecond
    slow_noise = 0.0;
    for (int decade = 0; decade < relaxations; decade++) begin
      relaxation[decade] = NOISE ? relaxation_scale[step === 1'b1] * normal() : 0.0;
      slow_noise += relaxation[decade];
    end
    shelf = NOISE ? shelf_scale[step === 1'b1] * normal() : 0.0;
    slow_noise += shelf;
    shelf_interval = 0.05e9 / (noise_shelf_corner[0] > noise_shelf_corner[1] ? noise_shelf_corner[0] : noise_shelf_corner[1]);
    if (shelf_interval < TIME_STEP) shelf_interval = TIME_STEP;
    fixed_source = values[0];
    half_step = values[1];
    comparator_offset = values[2];
    for (int bit_index = 0; bit_index < 7; bit_index++) weight[bit_index] = values[3 + bit_index];
    loaded = 1'b1;
    -> plant_changed;
  endtask

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // white: sigma_w over the step's Nyquist band; rising: sigma_r of the first difference of independent draws,
  // sigma_r^2 = (white / rising)^2 rate^3 / (8 pi^2), met with shared draws by b^2 + sigma_w b = sigma_r^2
  function automatic void scale_noise(input int index);
    real rate;
    real white;
    real rising;
    real shared;

    rate = 1.0e9 / TIME_STEP;
    white = noise_white[index] * $sqrt(0.5 * rate);
    rising = noise_white[index] / noise_rising[index] * $sqrt(rate * rate * rate / (8.0 * pi * pi));
    shared = 0.5 * ($sqrt(white * white + 4.0 * rising * rising) - white);
    white_scale[index] = white + shared;
    rising_scale[index] = shared;
    relaxation_scale[index] = noise_white[index] * $sqrt(noise_flicker[index] * $ln(10.0));
    shelf_scale[index] = noise_white[index] * $sqrt(noise_shelf[index] * pi * noise_shelf_corner[index] / 2.0);
  endfunction

  // quality -> quality_low, transimpedance_ohm -> transimpedance_low_ohm
  function automatic string lower_step_name(input string name);
    string unit;

    for (int index = name.len() - 1; index > 0; index--)
      if (name[index] == "_") begin
        unit = name.substr(index + 1, name.len() - 1);
        if (unit == "ohm" || unit == "hz" || unit == "a" || unit == "v")
          return {name.substr(0, index - 1), "_low", name.substr(index, name.len() - 1)};
        break;
      end
    return {name, "_low"};
  endfunction

endmodule
