`timescale 1ns / 1ps

// d_cosim maps its first node to the most significant bit of each vector
module neebal_cal_cosim (
  input  logic [3:0]  digital_in,
  output logic [10:0] digital_out
);

  neebal_cal cal_logic (
    .clk     (digital_in[3]),
    .rst_n   (digital_in[2]),
    .cal     (digital_in[1]),
    .cmp     (digital_in[0]),
    .code    (digital_out[10:4]),
    .half    (digital_out[3]),
    .en      (digital_out[2]),
    .cmp_clk (digital_out[1]),
    .done    (digital_out[0])
  );

endmodule
