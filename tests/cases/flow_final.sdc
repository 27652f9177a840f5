# excerpt of 6_final.sdc as the flow wrote it for neebal_cal
current_design neebal_cal
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 100.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay -reference_pin [get_pins {en$_DFF_PN0_/CLK}] [get_ports {cmp}]
set_load -pin_load 0.0100 [get_ports {cmp_clk}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cal}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
