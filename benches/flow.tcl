# calibration logic through the stock OpenROAD flow, in this run's own folder
# usage: tclsh benches/flow.tcl [dual]; with dual, neebal_dual's two searches
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root meas]
package require neebal::flow 1.0

# bench, make target, its folder variable, the flow's design and the routed netlist's testbench
set designs {
    single {flow flow FLOW_WORK neebal_cal ideal_plant_tb}
    dual {flow_dual flow-dual FLOW_DUAL_WORK neebal_dual_cal dual_ideal_plant_tb}
}
set design [expr {$argc ? [lindex $argv 0] : "single"}]
if {$argc > 1 || ![dict exists $designs $design]} {
    puts stderr "usage: tclsh benches/flow.tcl \[dual\]"
    exit 1
}
lassign [dict get $designs $design] bench target variable top testbench
source [file join $root benches bench.tcl]

require {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {make yosys openroad klayout iverilog vvp}

# results of an earlier run in the folder would let make skip the steps
set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
set log [file join [file normalize $env(SIGNOFF_DIR)] flow.log]
file delete -force $work
if {[catch {exec make -C $root --no-print-directory $target $variable=$work FLOW_CORES=1 >& $log}]} {
    fail "the flow failed: see $log"
}

set reports [file join $work reports ihp-sg13g2 $top base]
set results [file join $work results ihp-sg13g2 $top base]
set finish [file join $reports 6_finish.rpt]

if {[catch {
    set corners [flow::corners $finish]
    if {[lsort $corners] ne {fast slow}} {
        error "the final report covers the corners {$corners}, expected slow and fast"
    }
    lassign [flow::derate [file join $results 6_final.sdc]] early late
    if {$early != 0.95 || $late != 1.05} {
        error "the final constraints do not derate by 5% early and late"
    }

    set setup [flow::slack $finish max]
    set hold [flow::slack $finish min]
    set violations [flow::violations [file join $reports 5_route_drc.rpt]]

    # the fast corner, where the logic runs at 1.32 V and draws the most at 1 MHz
    set power [expr {[flow::power $finish fast] * 1e6}]
} message]} {
    fail $message
}

# the routed netlist in the logic's ideal-plant testbench, in Icarus with the kit's cell models
set routed [file join $results 6_final.v]
if {![file exists $routed]} {
    fail "$routed is missing"
}
cd [file normalize $env(SIGNOFF_DIR)]
lassign [run_testbench routed $testbench [list $routed [file join $root benches logic $testbench.sv]]] \
    routed_passed routed_failed routed_output

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
puts "logic_power_uw = [format %.4g $power]"
puts "routed_failures = $routed_failed"
puts "routed_unknowns = [unknowns routed $routed_output]"
puts "routed_checks = [expr {$routed_passed + $routed_failed}]"
