source /opt/signoff/sdc.tcl

create_clock -name clk -period 1000 [get_ports clk]

set dac_outputs [get_ports {code_a[*] half_a en_a done_a code_b[*] half_b en_b done_b}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port delays count from the mean clock arrival at the registers once the tree is built
set outside [at_mean_arrival clk]

# each comparator is launched by the falling clk edge through its own clock gate, and is sampled at
# the next rising edge; the budget is the single search's, the comparator's own allowance
set_input_delay {*}$outside -clock_fall -max 200 [get_ports {cmp_a cmp_b}]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports {cmp_a cmp_b}]

# each dac and its level shifters get half of the 500 ns from the rising edge that sets a code to the
# falling edge at which the comparator decides
set_output_delay {*}$outside -clock_fall -max 250 $dac_outputs
set_output_delay {*}$outside -clock_fall -min 0 $dac_outputs

# cal passes through the shared two-flop synchroniser
set_false_path -from [get_ports cal]

# rst_n is released with no relation to clk, as for the single search
set_false_path -from [get_ports rst_n]

# both clock gates' setup and hold checks on their strobes in a group of their own
# the flow flattens the two searches with a dot between instance names
group_path -name clock_gate -to [get_pins {channel_a.clock_gate/GATE channel_b.clock_gate/GATE}]
