`timescale 1ns / 1ps

// two searches on one clock, one for each channel of neebal_dual; they share CLK, RST_N and CAL, so both
// start on the same edge and their comparators fire on the same edges
module neebal_dual_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal,
  input  logic       cmp_a,
  input  logic       cmp_b,
  output logic [6:0] code_a,
  output logic       half_a,
  output logic       en_a,
  output logic       cmp_clk_a,
  output logic       done_a,
  output logic [6:0] code_b,
  output logic       half_b,
  output logic       en_b,
  output logic       cmp_clk_b,
  output logic       done_b
);

  logic cal_meta;
  logic cal_sync;

  // one cal synchroniser for both searches
  // with one in each search, a cal edge near a clk edge could start the two searches a cycle apart
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_meta <= 1'b0;
      cal_sync <= 1'b0;
    end else begin
      cal_meta <= cal;
      cal_sync <= cal_meta;
    end
  end

  neebal_cal #(.SYNCHRONISE(1'b0)) channel_a (
    .clk     (clk),
    .rst_n   (rst_n),
    .cal     (cal_sync),
    .cmp     (cmp_a),
    .code    (code_a),
    .half    (half_a),
    .en      (en_a),
    .cmp_clk (cmp_clk_a),
    .done    (done_a)
  );

  neebal_cal #(.SYNCHRONISE(1'b0)) channel_b (
    .clk     (clk),
    .rst_n   (rst_n),
    .cal     (cal_sync),
    .cmp     (cmp_b),
    .code    (code_b),
    .half    (half_b),
    .en      (en_b),
    .cmp_clk (cmp_clk_b),
    .done    (done_b)
  );

endmodule
