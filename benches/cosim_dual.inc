.subckt dual_cosim CLK RST_N CAL CMP_A CMP_B
+ B6_A B5_A B4_A B3_A B2_A B1_A B0_A HALF_A EN_A CMPCLK_A DONE_A
+ B6_B B5_B B4_B B3_B B2_B B1_B B0_B HALF_B EN_B CMPCLK_B DONE_B VDDL VSS

* the two channels' logic, neebal_dual_cal, as one d_cosim instance, because ivlng runs once per
* ngspice process and a second instance crashes

* comparator results
xbuffer_cmp_a cmp_a_buffered CMP_A VDDL VSS sg13g2_buf_1
xbuffer_cmp_b cmp_b_buffered CMP_B VDDL VSS sg13g2_buf_1

* analog to digital
* both thresholds sit at vddl/2 so that no input is ever unknown,
* because Verilog takes 0 to x and x to 1 each as a rising edge
* the bridges are referred to node 0, so VSS must be tied to it
a_sample [CLK RST_N CAL cmp_a_buffered cmp_b_buffered] [clk_d rst_n_d cal_d cmp_a_d cmp_b_d] dual_sample
.model dual_sample adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p

* logic, built by make rtl; one input vector and one output vector, as neebal_dual_cal_cosim has them
a_logic [clk_d rst_n_d cal_d cmp_a_d cmp_b_d]
+ [a_b6_d a_b5_d a_b4_d a_b3_d a_b2_d a_b1_d a_b0_d a_half_d a_en_d a_cmpclk_d a_done_d
+ b_b6_d b_b5_d b_b4_d b_b3_d b_b2_d b_b1_d b_b0_d b_half_d b_en_d b_cmpclk_d b_done_d] dual_logic
.model dual_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/neebal_dual_cal.vvp"] delay=100p

* digital to analog, with the delays of benches/cosim.inc
a_drive [a_b6_d a_b5_d a_b4_d a_b3_d a_b2_d a_b1_d a_b0_d a_half_d a_en_d a_cmpclk_d a_done_d
+ b_b6_d b_b5_d b_b4_d b_b3_d b_b2_d b_b1_d b_b0_d b_half_d b_en_d b_cmpclk_d b_done_d]
+ [a_b6_a a_b5_a a_b4_a a_b3_a a_b2_a a_b1_a a_b0_a a_half_a a_en_a a_cmpclk_a a_done_a
+ b_b6_a b_b5_a b_b4_a b_b3_a b_b2_a b_b1_a b_b0_a b_half_a b_en_a b_cmpclk_a b_done_a] dual_drive
.model dual_drive dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=100p t_fall=100p

* output buffers
xbuffer_a_b6 B6_A a_b6_a VDDL VSS sg13g2_buf_1
xbuffer_a_b5 B5_A a_b5_a VDDL VSS sg13g2_buf_1
xbuffer_a_b4 B4_A a_b4_a VDDL VSS sg13g2_buf_1
xbuffer_a_b3 B3_A a_b3_a VDDL VSS sg13g2_buf_1
xbuffer_a_b2 B2_A a_b2_a VDDL VSS sg13g2_buf_1
xbuffer_a_b1 B1_A a_b1_a VDDL VSS sg13g2_buf_1
xbuffer_a_b0 B0_A a_b0_a VDDL VSS sg13g2_buf_1
xbuffer_a_half HALF_A a_half_a VDDL VSS sg13g2_buf_1
xbuffer_a_en EN_A a_en_a VDDL VSS sg13g2_buf_1
xbuffer_a_cmpclk CMPCLK_A a_cmpclk_a VDDL VSS sg13g2_buf_1
xbuffer_a_done DONE_A a_done_a VDDL VSS sg13g2_buf_1
xbuffer_b_b6 B6_B b_b6_a VDDL VSS sg13g2_buf_1
xbuffer_b_b5 B5_B b_b5_a VDDL VSS sg13g2_buf_1
xbuffer_b_b4 B4_B b_b4_a VDDL VSS sg13g2_buf_1
xbuffer_b_b3 B3_B b_b3_a VDDL VSS sg13g2_buf_1
xbuffer_b_b2 B2_B b_b2_a VDDL VSS sg13g2_buf_1
xbuffer_b_b1 B1_B b_b1_a VDDL VSS sg13g2_buf_1
xbuffer_b_b0 B0_B b_b0_a VDDL VSS sg13g2_buf_1
xbuffer_b_half HALF_B b_half_a VDDL VSS sg13g2_buf_1
xbuffer_b_en EN_B b_en_a VDDL VSS sg13g2_buf_1
xbuffer_b_cmpclk CMPCLK_B b_cmpclk_a VDDL VSS sg13g2_buf_1
xbuffer_b_done DONE_B b_done_a VDDL VSS sg13g2_buf_1

.ends dual_cosim
