`timescale 1ns / 1ps

// one input and one output vector, because d_cosim maps its first node to the most significant bit of
// each vector and Verilator's wrapper reorders separate ports
module neebal_dual_cal_cosim (
  input  logic [4:0]  digital_in,
  output logic [21:0] digital_out
);

  neebal_dual_cal cal_logic (
    .clk       (digital_in[4]),
    .rst_n     (digital_in[3]),
    .cal       (digital_in[2]),
    .cmp_a     (digital_in[1]),
    .cmp_b     (digital_in[0]),
    .code_a    (digital_out[21:15]),
    .half_a    (digital_out[14]),
    .en_a      (digital_out[13]),
    .cmp_clk_a (digital_out[12]),
    .done_a    (digital_out[11]),
    .code_b    (digital_out[10:4]),
    .half_b    (digital_out[3]),
    .en_b      (digital_out[2]),
    .cmp_clk_b (digital_out[1]),
    .done_b    (digital_out[0])
  );

endmodule
