# the dual's two searches: around two real-number models with their own mismatch and noise, and the
# reset test on the RTL and on a netlist synthesised here in the kit's cells
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root meas]
package require neebal::meas
set bench logic_dual
source [file join $root benches bench.tcl]

require {SIGNOFF_DIR PDK_ROOT} {iverilog vvp yosys}
set folder [file normalize $env(SIGNOFF_DIR)]
cd $folder

set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $library lib sg13g2_stdcell_typ_1p20V_25C.lib]
set rtl [list [file join $root rtl neebal_cal.sv] [file join $root rtl neebal_dual_cal.sv]]
set model [file join $root model neebal_model.sv]
set logic [file join $root benches logic]
foreach path [concat $liberty $rtl $model] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

# plants: the parameter files of the five corners, tt alone with noise
write_plants $root

# netlist in the kit's cells
synthesise $liberty $rtl neebal_dual_cal

# reset, searches and restarts against two ideal plants, on the RTL and on the netlist
set ideal [file join $logic dual_ideal_plant_tb.sv]
lassign [run_testbench ideal_rtl dual_ideal_plant_tb [concat $rtl $ideal]] ideal_rtl_passed ideal_rtl_failed ideal_rtl_output
lassign [run_testbench ideal_netlist dual_ideal_plant_tb [list netlist.v $ideal]] \
    ideal_netlist_passed ideal_netlist_failed ideal_netlist_output
set unknowns_rtl [unknowns ideal_rtl $ideal_rtl_output]
set unknowns_netlist [unknowns ideal_netlist $ideal_netlist_output]

# both searches around two models at both steps: without noise over every plant with two mismatch
# draws a channel on the RTL and one on the netlist, with noise at tt on four pairs of imbalances
# without noise the models step at 5 ns, because their poles are stepped exactly and settle long before
# each decision
set sources [concat $rtl [list $model [file join $logic model_channel.sv] [file join $logic dual_model_plant_tb.sv]]]
lassign [run_testbench model_plant dual_model_plant_tb $sources \
    [list -Pdual_model_plant_tb.TIME_STEP=5 -Pdual_model_plant_tb.DRAWS=2] [list +plants=plants.txt]] \
    model_passed model_failed
lassign [run_testbench model_netlist dual_model_plant_tb \
    [concat netlist.v [list $model [file join $logic model_channel.sv] [file join $logic dual_model_plant_tb.sv]]] \
    [list -Pdual_model_plant_tb.TIME_STEP=5 -Pdual_model_plant_tb.DRAWS=1] [list +plants=plants.txt]] \
    netlist_model_passed netlist_model_failed
lassign [run_testbench model_plant_noise dual_model_plant_tb $sources \
    [list -Pdual_model_plant_tb.NOISE=1 -Pdual_model_plant_tb.DRAWS=0 -Pdual_model_plant_tb.PAIRS=4] \
    [list +plants=plants_noise.txt]] noise_passed noise_failed

# every search of the model runs must have been checked
if {$model_passed + $model_failed != 5 * 2 * 3 * 13} {
    fail "the model testbench checked [expr {$model_passed + $model_failed}] searches, expected 390"
}
if {$netlist_model_passed + $netlist_model_failed != 5 * 2 * 2 * 13} {
    fail "the model testbench on the netlist checked [expr {$netlist_model_passed + $netlist_model_failed}] searches, expected 260"
}
if {$noise_passed + $noise_failed != 2 * 4} {
    fail "the noise testbench checked [expr {$noise_passed + $noise_failed}] searches, expected 8"
}

set failures [expr {$ideal_rtl_failed + $ideal_netlist_failed + $model_failed + $netlist_model_failed + $noise_failed}]
set checks [expr {$failures + $ideal_rtl_passed + $ideal_netlist_passed + $model_passed + $netlist_model_passed +
                  $noise_passed}]
puts "failures = $failures"
puts "unknowns = [expr {$unknowns_rtl + $unknowns_netlist}]"
puts "checks = $checks"
puts "ideal_rtl_failures = $ideal_rtl_failed"
puts "ideal_netlist_failures = $ideal_netlist_failed"
puts "model_failures = $model_failed"
puts "netlist_model_failures = $netlist_model_failed"
puts "model_noise_failures = $noise_failed"
puts "rtl_unknowns = $unknowns_rtl"
puts "netlist_unknowns = $unknowns_netlist"
