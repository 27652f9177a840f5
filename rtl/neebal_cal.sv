`timescale 1ns / 1ps

module neebal_cal #(
  parameter bit SYNCHRONISE = 1'b1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal,
  input  logic       cmp,
  output logic [6:0] code,
  output logic       half,
  output logic       en,
  output logic       cmp_clk,
  output logic       done
);

  logic       cal_meta;
  logic       cal_sync;
  logic       cal_last;
  logic       start;
  logic [6:0] trial;
  logic       strobe;

  // cal synchroniser and edge detect
  // a cal held high through reset counts as a rising edge, so a search starts after release
  // a top with several searches clears SYNCHRONISE and passes them the output of one shared
  // synchroniser, because two synchronisers of one cal can resolve a cycle apart
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_meta <= 1'b0;
      cal_sync <= 1'b0;
      cal_last <= 1'b0;
    end else begin
      cal_meta <= cal;
      cal_sync <= cal_meta;
      cal_last <= SYNCHRONISE ? cal_sync : cal;
    end
  end

  assign start = (SYNCHRONISE ? cal_sync : cal) & ~cal_last;

  // enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) en <= 1'b0;
    else        en <= 1'b1;
  end

  // successive approximation, msb first
  // cmp needs no synchronizer because the comparator latches it half a cycle before the edge that samples it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= 7'b1000000;
      trial  <= 7'b0000000;
      strobe <= 1'b0;
      done   <= 1'b0;
      half   <= 1'b0;
    end else if (start) begin
      code   <= 7'b1000000;
      trial  <= 7'b1000000;
      strobe <= 1'b1;
      done   <= 1'b0;
      half   <= 1'b0;
    end else if (strobe) begin
      code   <= (cmp ? code : code & ~trial) | (trial >> 1);
      trial  <= trial >> 1;
      strobe <= ~trial[0];
      done   <= trial[0];
      half   <= trial[0];
    end
  end

  // comparator clock
  // the kit's latch-based gate passes the low phases of clk while strobe is set, and its latch is
  // open while clk is high, when strobe changes; reset holds the latch open with strobe cleared,
  // so the comparator clock is stopped in reset whether clk runs or not
  logic gate_clk;

  sg13g2_nor2b_1 clock_invert (.Y(gate_clk), .A(clk), .B_N(rst_n));
  sg13g2_lgcp_1  clock_gate   (.GCLK(cmp_clk), .CLK(gate_clk), .GATE(strobe));

endmodule
