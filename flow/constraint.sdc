source /opt/signoff/sdc.tcl

create_clock -name clk -period 1000 [get_ports clk]

set dac_outputs [get_ports {code[*] half en done}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port delays count from the mean clock arrival at the registers once the tree is built
set outside [at_mean_arrival clk]

# cmp is launched by the falling clk edge, through the clock gate, the comparator, its level shifter
# and a kit buffer, and is sampled at the next rising edge. The 200 ns budget is the comparator's own
# allowance, and covers the 114 to 145 ns measured at ss_hot for 2 mV down to 20 uV of overdrive.
set_input_delay {*}$outside -clock_fall -max 200 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]

# the dac and its level shifters settle between the rising edge that sets a code and the falling edge
# at which the comparator decides, and the logic gets half of that time
set_output_delay {*}$outside -clock_fall -max 250 $dac_outputs
set_output_delay {*}$outside -clock_fall -min 0 $dac_outputs

# cal passes through a two-flop synchroniser
set_false_path -from [get_ports cal]

# rst_n is released with no relation to clk. At the first edge after release only en and the
# synchroniser's first stage can change state, and each may do so a cycle later, so the release
# is not timed.
set_false_path -from [get_ports rst_n]

# the clock gate's setup and hold checks on strobe get their own group, so that every timing report
# of the flow lists them
group_path -name clock_gate -to [get_pins clock_gate/GATE]
