# whole receiver at +60 uA under other supply orders, a slow VCC ramp and VCC dips after DONE
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root meas]
package require neebal::meas
set bench orders
source [file join $root benches bench.tcl]

require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_ORDER SIGNOFF_VDDL} {ngspice}
logic_image $root
set folder $env(SIGNOFF_DIR)

# the case is a number, because signoff also passes it to ngspice as a parameter
set cases {1 ibias_first 2 vddl_first 3 slow_ramp 4 dip 5 dropout 6 vcc_last}
set number $env(SIGNOFF_ORDER)
if {[string is double -strict $number]} {
    set number [expr {int($number)}]
}
if {![dict exists $cases $number]} {
    fail "order $env(SIGNOFF_ORDER) is none of [join [dict keys $cases] {, }]"
}
set order [dict get $cases $number]
set vddl $env(SIGNOFF_VDDL)
set imbalance 60e-6

# supplies of each case; start is the time at which every supply stands
switch -- $order {
    ibias_first {
        set start 0
        set supplies {
* IBIAS, then VCC, then VDDL
ibias board_vcc ibias pwl(0 0 0.1u 0 0.3u 100u)
vcc board_vcc board pwl(0 0 0.4u 0 0.9u {vdd})
vddl board_vddl board pwl(0 0 1.0u 0 1.2u {vddl})
}
    }
    vddl_first {
        set start 0
        set supplies {
* VDDL, then VCC, then IBIAS
vddl board_vddl board pwl(0 0 0.1u 0 0.3u {vddl})
vcc board_vcc board pwl(0 0 0.4u 0 0.9u {vdd})
ibias board_vcc ibias pwl(0 0 1.0u 0 1.2u 100u)
}
    }
    vcc_last {
        set start 0
        set supplies {
* VDDL, then IBIAS, then VCC
vddl board_vddl board pwl(0 0 0.1u 0 0.3u {vddl})
ibias board_vcc ibias pwl(0 0 0.4u 0 0.6u 100u)
vcc board_vcc board pwl(0 0 0.7u 0 1.2u {vdd})
}
    }
    slow_ramp {
        set start 100e-6
        set supplies {
* VCC over 100 us, then VDDL, then IBIAS
vcc board_vcc board pwl(0 0 0.1u 0 100.1u {vdd})
vddl board_vddl board pwl(0 0 100.3u 0 100.5u {vddl})
ibias board_vcc ibias pwl(0 0 100.7u 0 100.9u 100u)
}
    }
    dip {
        set start 0
        set back 11.7e-6
        set supplies {
* VCC first, and after DONE down to 2.0 V for 0.5 us
vcc board_vcc board pwl(0 0 0.1u 0 0.6u {vdd} 11.0u {vdd} 11.1u 2.0 11.6u 2.0 11.7u {vdd})
vddl board_vddl board pwl(0 0 0.8u 0 1.0u {vddl})
ibias board_vcc ibias pwl(0 0 1.2u 0 1.4u 100u)
}
    }
    dropout {
        set start 0
        set back 12.1e-6
        set supplies {
* VCC first, and after DONE down to 0 V for 0.5 us, then up again in 0.5 us
vcc board_vcc board pwl(0 0 0.1u 0 0.6u {vdd} 11.0u {vdd} 11.1u 0 11.6u 0 12.1u {vdd})
vddl board_vddl board pwl(0 0 0.8u 0 1.0u {vddl})
ibias board_vcc ibias pwl(0 0 1.2u 0 1.4u 100u)
}
    }
}
set with_dip [info exists back]

# timeline in seconds
set reset_release [expr {$start + 1.45e-6}]
set cal_rise [expr {$start + 1.46e-6}]
set window_start [expr {$start + 10.5e-6}]
set window_end [expr {$start + 11.0e-6}]
set stop [expr {$with_dip ? $back + 2e-6 : $start + 11.5e-6}]

set common [circuit $root $folder $imbalance]
set header "* supply orders\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
set transient [receiver_transient $common $folder $supplies $reset_release $cal_rise]
set saved {v(outp) v(outn) v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)}
set stress [run_transient $header $transient $folder $stop $saved]

set plot [raw::plot [raw::read [file join $folder transient.raw]] Transient*]
set time [raw::vector $plot time]
set differential [lmap p [raw::vector $plot v(outp)] n [raw::vector $plot v(outn)] {expr {$p - $n}}]
set code [code_at $plot $window_end $vddl]

puts "final_code = $code"
puts "vce_max_v = [format %.4f [dict get $stress vce_max]]"
puts "lv_max_v = [format %.4f [dict get $stress lv_max]]"
if {[dict get $stress shifter_max] ne ""} {
    puts "shifter_lv_max_v = [format %.4f [dict get $stress shifter_max]]"
}

# after a dip: the code at the end, and the time from VCC's return until the output stays
# within 1 uA, input-referred, of its level before the dip
if {$with_dip} {
    held_code $header $common $folder $code
    set zt_dc [lindex [transimpedance $folder 1e3] 0]
    set before [measure::mean $time $differential $window_start $window_end]
    set last $back
    foreach t $time value $differential {
        if {$t > $back && abs($value - $before) > 1e-6 * $zt_dc} {
            set last $t
        }
    }
    set held [expr {[code_at $plot $stop $vddl] == $code}]
    set recovered [expr {$last < $stop - 0.5e-6}]
    puts "code_held = $held"
    puts "recovered = $recovered"
    puts "recovery_us = [format %.3f [expr {($last - $back) * 1e6}]]"
}
puts stderr "orders $order: highest VCE in [dict get $stress vce_device], highest thin-oxide voltage\
    [dict get $stress lv_device] and in the up shifters [dict get $stress shifter_device]"
