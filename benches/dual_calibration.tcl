# neebal_dual with its logic: power-up, one search of both channels on a shared CLK, RST_N and CAL,
# each channel's residual, the stress of both, and a fringe on channel A
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root meas]
package require neebal::meas
set bench dual_calibration
source [file join $root benches bench.tcl]

require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_IMBALANCE_A_UA SIGNOFF_IMBALANCE_B_UA SIGNOFF_VDDL} {ngspice}
foreach name {SIGNOFF_IMBALANCE_A_UA SIGNOFF_IMBALANCE_B_UA SIGNOFF_VDDL} {
    if {![string is double -strict $env($name)]} {
        fail "$name is '$env($name)', not a number"
    }
}
logic_image $root neebal_dual_cal
set folder $env(SIGNOFF_DIR)
set imbalance_a [expr {$env(SIGNOFF_IMBALANCE_A_UA) * 1e-6}]
set imbalance_b [expr {$env(SIGNOFF_IMBALANCE_B_UA) * 1e-6}]
set vddl $env(SIGNOFF_VDDL)

# CPU seconds of this process's finished children, which ngspice's runs are
proc children_cpu {} {
    if {[catch {read_file /proc/self/stat} stat] || [catch {exec getconf CLK_TCK} ticks]} {
        fail "cannot read the CPU time of the simulations from /proc"
    }
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# both channels held at their codes: the AC response of each, with the other's photodiode source
# silent, into ac_a.raw and ac_b.raw
proc held_codes {header common folder code_a code_b} {
    set small [string map [list @COMMON@ $common @FOLDER@ $folder \
        @SOURCES_A@ [held_logic $code_a _a] @SOURCES_B@ [held_logic $code_b _b]] {
@COMMON@

* supplies and reference
vcc board_vcc board {vdd}
vddl board_vddl board {vddl}
ibias board_vcc board_ibias 100u

* logic held at the codes, with HALF and EN high and the comparators idle
@SOURCES_A@
@SOURCES_B@

.control
set num_threads=1
save v(outp_a) v(outn_a) v(outp_b) v(outn_b)
set filetype=binary
alter ipa_b acmag = 0
ac dec 10 1e3 1e9
write @FOLDER@/ac_a.raw v(outp_a) v(outn_a)
alter ipa_b acmag = 1
alter ipa_a acmag = 0
ac dec 10 1e3 1e9
write @FOLDER@/ac_b.raw v(outp_b) v(outn_b)
.endc
.end
}]
    write_file [file join $folder small.sp] "$header$small"
    simulate [file join $folder small.sp] [file join $folder small.log]
}

# timeline in seconds, as in the single channel's calibration
set reset_release 1.45e-6
set cal_rise 1.46e-6
set window_start 11.0e-6
set window_end 11.5e-6
set fringe_amplitude 5e-6
set fringe_frequency 100e6
set fringe_start 11.5e-6
set fringe_measure 11.53e-6
set fringe_end 11.61e-6

set common [dual_circuit $root $folder $imbalance_a $imbalance_b]
set header "* dual calibration\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"

# transient deck
set supplies {
* supplies, VCC first, then VDDL, then the bias reference
vcc board_vcc board pwl(0 0 0.1u 0 0.6u {vdd})
vddl board_vddl board pwl(0 0 0.8u 0 1.0u {vddl})
ibias board_vcc board_ibias pwl(0 0 1.2u 0 1.4u 100u)
}
set logic {}
foreach channel {_a _b} {
    foreach bit {6 5 4 3 2 1 0} {
        lappend logic code$bit$channel
    }
    lappend logic half$channel en$channel cmpclk$channel done$channel
}
set instance "xlogic clk rst_n cal cmp_a cmp_b\n+ [join [lrange $logic 0 10] { }]\n+ [join [lrange $logic 11 end] { }]\n+ vddl 0 dual_cosim"
set transient [receiver_transient $common $folder $supplies $reset_release $cal_rise [list cosim_dual.inc $instance]]
append transient [fringe_source in_a $fringe_amplitude $fringe_frequency $fringe_start $fringe_end]

set saved {}
foreach channel {_a _b} {
    lappend saved v(outp$channel) v(outn$channel) v(done$channel)
    foreach bit {6 5 4 3 2 1 0} {
        lappend saved v(code$bit$channel)
    }
}

# the stress figures must cover both channels
set deck [file join $folder transient.sp]
write_file $deck "$header$transient\n.end\n"
set probes [stress_probes $deck]
foreach channel {xa xb} {
    if {![llength [lsearch -all -regexp [dict get $probes lines] "^echo \"(vce|lv analog) xdual\\.$channel\\."]]} {
        fail "no stress probe in channel [string index $channel 1] of the dual"
    }
}

set cpu_before [children_cpu]
set stress [run_transient $header $transient $folder $fringe_end $saved]
set cpu [expr {[children_cpu] - $cpu_before}]

set plot [raw::plot [raw::read [file join $folder transient.raw]] Transient*]
set time [raw::vector $plot time]
foreach channel {_a _b} {
    set differential($channel) [lmap p [raw::vector $plot v(outp$channel)] n [raw::vector $plot v(outn$channel)] {
        expr {$p - $n}
    }]
    set code($channel) [code_at $plot $window_start $vddl $channel]
    set output_dc($channel) [measure::mean $time $differential($channel) $window_start $window_end]
}
set fringe_output [measure::amplitude $time $differential(_a) $fringe_frequency $fringe_measure $fringe_end]

# small-signal deck at both final codes
held_codes $header $common $folder $code(_a) $code(_b)
lassign [transimpedance $folder [list 1e3 $fringe_frequency] ac_a.raw _a] zt_dc(_a) zt_fringe
set zt_dc(_b) [lindex [transimpedance $folder 1e3 ac_b.raw _b] 0]

set residuals {}
foreach channel {_a _b} name {a b} {
    set residual [expr {$output_dc($channel) / $zt_dc($channel)}]
    lappend residuals [expr {abs($residual) * 1e6}]
    puts "final_code_$name = $code($channel)"
    puts "residual_${name}_ua = [format %.4f [expr {abs($residual) * 1e6}]]"
    puts "residual_${name}_signed_ua = [format %.4f [expr {$residual * 1e6}]]"
    puts "zt_dc_${name}_dbohm = [format %.3f [measure::db20 $zt_dc($channel)]]"
}
puts "residual_ua = [format %.4f [tcl::mathfunc::max {*}$residuals]]"
puts "vce_max_v = [format %.4f [dict get $stress vce_max]]"
puts "lv_max_v = [format %.4f [dict get $stress lv_max]]"
if {[dict get $stress shifter_max] ne ""} {
    puts "shifter_lv_max_v = [format %.4f [dict get $stress shifter_max]]"
}
puts "zt_fringe_a_dbohm = [format %.3f [measure::db20 $zt_fringe]]"
set error [measure::db20 [expr {$fringe_output / ($zt_fringe * $fringe_amplitude)}]]
puts "fringe_error_db = [format %.4f [expr {abs($error)}]]"
puts "time_points = [llength $time]"
puts "transient_cpu_s = [format %.1f $cpu]"

puts stderr "$bench: highest VCE in [dict get $stress vce_device], highest thin-oxide voltage\
    [dict get $stress lv_device] and in the up shifters [dict get $stress shifter_device];\
    transient took [dict get $stress seconds] s and [format %.1f $cpu] s of CPU at reltol [dict get $stress reltol]"
