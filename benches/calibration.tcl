# whole receiver with its logic: power-up, search, residual, and at +60 uA a fringe
# with step = 1 the search runs in the lower step, and STEP then falls for a second residual
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root meas]
package require neebal::meas
set bench calibration
source [file join $root benches bench.tcl]

require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_IMBALANCE_UA SIGNOFF_VDDL} {ngspice}
logic_image $root
set folder $env(SIGNOFF_DIR)
set imbalance [expr {$env(SIGNOFF_IMBALANCE_UA) * 1e-6}]
set vddl $env(SIGNOFF_VDDL)
set lower 0
if {[info exists env(SIGNOFF_STEP)]} {
    if {![string is double -strict $env(SIGNOFF_STEP)] || $env(SIGNOFF_STEP) ni {0 1 0.0 1.0}} {
        fail "SIGNOFF_STEP is '$env(SIGNOFF_STEP)', not 0 or 1"
    }
    set lower [expr {$env(SIGNOFF_STEP) == 1}]
    if {$lower} {
        require SIGNOFF_VDD {}
    }
}

# the stress figures of the whole run, and where they were found
proc print_stress {stress} {
    puts "vce_max_v = [format %.4f [dict get $stress vce_max]]"
    puts "lv_max_v = [format %.4f [dict get $stress lv_max]]"
    if {[dict get $stress shifter_max] ne ""} {
        puts "shifter_lv_max_v = [format %.4f [dict get $stress shifter_max]]"
    }
}

proc log_stress {stress prefix} {
    puts stderr "calibration:$prefix highest VCE in [dict get $stress vce_device], highest thin-oxide voltage\
        [dict get $stress lv_device] and in the up shifters [dict get $stress shifter_device];\
        transient took [dict get $stress seconds] s at reltol [dict get $stress reltol]"
}

# timeline in seconds
set reset_release 1.45e-6
set cal_rise 1.46e-6
set window_start 11.0e-6
set window_end 11.5e-6
set fringe_amplitude 5e-6
set fringe_frequency 100e6
set fringe_start 11.5e-6
set fringe_measure 11.53e-6
set fringe_end 11.61e-6
set with_fringe [expr {$imbalance > 50e-6 && !$lower}]
set stop [expr {$with_fringe ? $fringe_end : $window_end}]

# lower step: STEP rises with VDDL, falls at 11.5 us after the first window, and a second window follows
set switched_start 12.0e-6
set switched_end 12.5e-6
if {$lower} {
    set stop $switched_end
    set common [circuit $root $folder $imbalance {pwl(0 0 0.8u 0 1.0u {vddl} 11.5u {vddl} 11.501u 0)}]
} else {
    set common [circuit $root $folder $imbalance]
}
set header "* calibration\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"

# transient deck
set supplies {
* supplies, VCC first, then VDDL, then the bias reference
vcc board_vcc board pwl(0 0 0.1u 0 0.6u {vdd})
vddl board_vddl board pwl(0 0 0.8u 0 1.0u {vddl})
ibias board_vcc ibias pwl(0 0 1.2u 0 1.4u 100u)
}
set transient [receiver_transient $common $folder $supplies $reset_release $cal_rise]

if {$with_fringe} {
    append transient [fringe_source in $fringe_amplitude $fringe_frequency $fringe_start $fringe_end]
}

set saved {v(outp) v(outn) v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)}
if {$lower} {
    set step_line [core_step_line $header $transient $folder]
    lappend saved "v($step_line)"
}
# the lower step's runs raise STEP with VDDL, and 18 of 28 such runs stalled at reltol 1e-3 near the
# end of the ramp, so they start at 5e-4
set stress [run_transient $header $transient $folder $stop $saved \
    [expr {$lower ? {5e-4 1e-4} : {1e-3 5e-4 1e-4}}]]

set plots [raw::read [file join $folder transient.raw]]
set plot [raw::plot $plots Transient*]
set time [raw::vector $plot time]
set outp [raw::vector $plot v(outp)]
set outn [raw::vector $plot v(outn)]
set differential [lmap p $outp n $outn {expr {$p - $n}}]

set code [code_at $plot $window_start $vddl]
set output_dc [measure::mean $time $differential $window_start $window_end]
if {$with_fringe} {
    set fringe_output [measure::amplitude $time $differential $fringe_frequency $fringe_measure $fringe_end]
}
if {$lower} {
    # the core's STEP line must stand at VCC in the first window and at VSS in the second
    set step_vector [raw::vector $plot v($step_line)]
    foreach {start end level} [list $window_start $window_end $env(SIGNOFF_VDD) $switched_start $switched_end 0.0] {
        set line_level [measure::mean $time $step_vector $start $end]
        if {abs($line_level - $level) > 0.1 * $env(SIGNOFF_VDD)} {
            fail "the core's STEP line $step_line stood at [format %.3f $line_level] V from\
                [expr {$start * 1e6}] to [expr {$end * 1e6}] us, not at $level V"
        }
    }

    set switched_code [code_at $plot $switched_end $vddl]
    if {$switched_code != $code} {
        fail "CODE moved from $code to $switched_code after STEP fell"
    }
    set switched_dc [measure::mean $time $differential $switched_start $switched_end]

    # small-signal deck at the final code, STEP low and then high
    held_code $header [circuit $root $folder $imbalance] $folder $code $vddl
    set zt_dc [lindex [transimpedance $folder 1e3] 0]
    set zt_low [lindex [transimpedance $folder 1e3 ac_low.raw] 0]

    set residual_low [expr {$output_dc / $zt_low}]
    set residual_switched [expr {$switched_dc / $zt_dc}]
    puts "final_code = $code"
    puts "residual_low_ua = [format %.4f [expr {abs($residual_low) * 1e6}]]"
    puts "residual_low_signed_ua = [format %.4f [expr {$residual_low * 1e6}]]"
    puts "residual_switched_ua = [format %.4f [expr {abs($residual_switched) * 1e6}]]"
    puts "residual_switched_signed_ua = [format %.4f [expr {$residual_switched * 1e6}]]"
    print_stress $stress
    puts "zt_dc_dbohm = [format %.3f [measure::db20 $zt_dc]]"
    puts "zt_low_dc_dbohm = [format %.3f [measure::db20 $zt_low]]"
    log_stress $stress " lower step;"
    exit 0
}

# small-signal and DC deck at the final code
held_code $header $common $folder $code
lassign [transimpedance $folder [list 1e3 $fringe_frequency]] zt_dc zt_fringe

# untrimmed: the input current that nulls the output with the DAC disabled
set dc [raw::plot [raw::read [file join $folder dc.raw]] DC*]
set sweep [raw::vector $dc [lindex [dict get $dc names] 0]]
set untrimmed_output [lmap p [raw::vector $dc v(outp)] n [raw::vector $dc v(outn)] {expr {$p - $n}}]
set null [measure::crossing $sweep $untrimmed_output 0.0]

set residual [expr {$output_dc / $zt_dc}]
puts "final_code = $code"
puts "residual_ua = [format %.4f [expr {abs($residual) * 1e6}]]"
puts "residual_signed_ua = [format %.4f [expr {$residual * 1e6}]]"
puts "untrimmed_ua = [format %.3f [expr {abs($null) * 1e6}]]"
print_stress $stress
puts "zt_dc_dbohm = [format %.3f [measure::db20 $zt_dc]]"
puts "zt_fringe_dbohm = [format %.3f [measure::db20 $zt_fringe]]"
if {$with_fringe} {
    set error [measure::db20 [expr {$fringe_output / ($zt_fringe * $fringe_amplitude)}]]
    puts "fringe_error_db = [format %.4f [expr {abs($error)}]]"
}
log_stress $stress ""
