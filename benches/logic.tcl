# calibration logic: the search around the real-number model, and the reset test on the RTL
# and on a netlist synthesised here in the kit's cells
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root meas]
package require neebal::meas
set bench logic
source [file join $root benches bench.tcl]

require {SIGNOFF_DIR PDK_ROOT} {iverilog vvp yosys}
set folder [file normalize $env(SIGNOFF_DIR)]
cd $folder

set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $library lib sg13g2_stdcell_typ_1p20V_25C.lib]
set rtl [file join $root rtl neebal_cal.sv]
set model [file join $root model neebal_model.sv]
foreach path [list $liberty $rtl $model] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

# plants: the parameter files of the five corners, tt alone with noise
write_plants $root

# netlist in the kit's cells
synthesise $liberty $rtl neebal_cal

# reset and search against an ideal plant, on the RTL and on the netlist
lassign [run_testbench ideal_rtl ideal_plant_tb [list $rtl [file join $root benches logic ideal_plant_tb.sv]]] \
    ideal_rtl_passed ideal_rtl_failed ideal_rtl_output
lassign [run_testbench ideal_netlist ideal_plant_tb [list netlist.v [file join $root benches logic ideal_plant_tb.sv]]] \
    ideal_netlist_passed ideal_netlist_failed ideal_netlist_output
set unknowns_rtl [unknowns ideal_rtl $ideal_rtl_output]
set unknowns_netlist [unknowns ideal_netlist $ideal_netlist_output]

# search around the model at both steps, without noise over every plant, with noise at tt
# without noise the model steps at 2 ns, because its poles are stepped exactly and settle long before each decision
set sources [list $rtl $model [file join $root benches logic model_channel.sv] [file join $root benches logic model_plant_tb.sv]]
lassign [run_testbench model_plant model_plant_tb $sources [list -Pmodel_plant_tb.TIME_STEP=2] [list +plants=plants.txt]] \
    model_passed model_failed
lassign [run_testbench model_plant_noise model_plant_tb $sources [list -Pmodel_plant_tb.NOISE=1] \
    [list +plants=plants_noise.txt]] noise_passed noise_failed

set checks [expr {$ideal_rtl_passed + $ideal_netlist_passed + $model_passed + $noise_passed +
                  $ideal_rtl_failed + $ideal_netlist_failed + $model_failed + $noise_failed}]
puts "failures = [expr {$ideal_rtl_failed + $ideal_netlist_failed + $model_failed + $noise_failed}]"
puts "unknowns = [expr {$unknowns_rtl + $unknowns_netlist}]"
puts "checks = $checks"
puts "ideal_rtl_failures = $ideal_rtl_failed"
puts "ideal_netlist_failures = $ideal_netlist_failed"
puts "model_failures = $model_failed"
puts "model_noise_failures = $noise_failed"
puts "rtl_unknowns = $unknowns_rtl"
puts "netlist_unknowns = $unknowns_netlist"
