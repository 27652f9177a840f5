`timescale 1ns / 1ps

// the fringe of a swept source whose wavenumber rises linearly over the record, from reflectors at depths
// that fall on bin centres, on a balanced input at code 64, sampled at the output
module fringe_tb #(
  parameter bit NOISE = 1'b1
);

  real        photocurrent = 0.0;
  logic [6:0] code = 7'd64;
  logic       half = 1'b0;
  logic       en = 1'b1;
  logic       step = 1'b0;
  logic       cmp_clk = 1'b0;
  logic       cmp;
  real        differential;

  localparam real pi = 3.141592653589793;
  localparam real time_step = 0.02;

  // the sweep starts at 12.6 times the wavenumber span, as a 1310 nm source swept over 104 nm does
  localparam real start_wavenumber = 12.6;

  // reflectors: depth as a bin of the record, and fringe amplitude in A
  int  depths [$];
  real amplitudes [$];

  neebal_model #(.TIME_STEP(time_step), .SEED(9), .NOISE(NOISE)) model (.*);

  initial begin
    string parameters;
    string output_path;
    string reflector_list;
    real   sample;
    int    samples;
    int    file;
    int    list;
    real   length;
    real   start;

    if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("output=%s", output_path) ||
        !$value$plusargs("sample=%f", sample) || !$value$plusargs("samples=%d", samples) ||
        !$value$plusargs("reflectors=%s", reflector_list))
      $fatal(1, "fringe_tb: needs +parameters +output +sample (ns) +samples +reflectors=FILE");
    model.read_parameters(parameters);

    list = $fopen(reflector_list, "r");
    if (list == 0) $fatal(1, "fringe_tb: cannot open %s", reflector_list);
    while (!$feof(list)) begin
      int  bin;
      real amplitude;

      if ($fscanf(list, "%d %f\n", bin, amplitude) == 2) begin
        depths.push_back(bin);
        amplitudes.push_back(amplitude);
      end
    end
    $fclose(list);
    if (depths.size() == 0) $fatal(1, "fringe_tb: no reflector in %s", reflector_list);

    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "fringe_tb: cannot write %s", output_path);

    // the wavenumber goes from k0 to k0 + dk over the record, so a reflector at depth m pi / dk gives
    // cos(2 pi m (k0 + dk t / T) / dk): m whole periods over the record; 100 ns to settle
    length = sample * samples;
    start = 100.0;
    fork
      forever begin
        real sweep;

        #(time_step);
        sweep = start_wavenumber + ($realtime - start) / length;
        photocurrent = 0.0;
        foreach (depths[index])
          photocurrent += amplitudes[index] * $cos(2.0 * pi * depths[index] * sweep);
      end
      begin
        #(start);
        for (int index = 0; index < samples; index++) begin
          $fdisplay(file, "%.9e", differential);
          #(sample);
        end
        $fclose(file);
        $finish;
      end
    join
  end

endmodule
