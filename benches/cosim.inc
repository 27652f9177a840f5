.subckt cal_cosim CLK RST_N CAL CMP B6 B5 B4 B3 B2 B1 B0 HALF EN CMPCLK DONE VDDL VSS

* comparator result
xbuffer_cmp cmp_buffered CMP VDDL VSS sg13g2_buf_1

* analog to digital
* both thresholds sit at vddl/2 so that no input is ever unknown,
* because Verilog takes 0 to x and x to 1 each as a rising edge
* the bridges are referred to node 0, so VSS must be tied to it
a_sample [CLK RST_N CAL cmp_buffered] [clk_d rst_n_d cal_d cmp_d] cal_sample
.model cal_sample adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p

* logic, built by make rtl
* ivlng runs once per ngspice process, so a second analysis (an op ahead of the tran too) hangs
* and a second instance crashes
* a node count that differs from neebal_cal_cosim only logs a warning
a_logic [clk_d rst_n_d cal_d cmp_d]
+ [b6_d b5_d b4_d b3_d b2_d b1_d b0_d half_d en_d cmpclk_d done_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/neebal_cal.vvp"] delay=100p

* digital to analog
* bridge and logic delays are set near a gate delay in place of the XSPICE default of 1 ns
* the reset values at time zero log an impossible delay warning when the first step is longer
* than 100 ps, and are then applied at once
a_drive [b6_d b5_d b4_d b3_d b2_d b1_d b0_d half_d en_d cmpclk_d done_d]
+ [b6_a b5_a b4_a b3_a b2_a b1_a b0_a half_a en_a cmpclk_a done_a] cal_drive
.model cal_drive dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=100p t_fall=100p

* output buffers
xbuffer_b6 B6 b6_a VDDL VSS sg13g2_buf_1
xbuffer_b5 B5 b5_a VDDL VSS sg13g2_buf_1
xbuffer_b4 B4 b4_a VDDL VSS sg13g2_buf_1
xbuffer_b3 B3 b3_a VDDL VSS sg13g2_buf_1
xbuffer_b2 B2 b2_a VDDL VSS sg13g2_buf_1
xbuffer_b1 B1 b1_a VDDL VSS sg13g2_buf_1
xbuffer_b0 B0 b0_a VDDL VSS sg13g2_buf_1
xbuffer_half HALF half_a VDDL VSS sg13g2_buf_1
xbuffer_en EN en_a VDDL VSS sg13g2_buf_1
xbuffer_cmpclk CMPCLK cmpclk_a VDDL VSS sg13g2_buf_1
xbuffer_done DONE done_a VDDL VSS sg13g2_buf_1

.ends cal_cosim
