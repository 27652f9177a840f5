# whole receiver with its logic: power-up, search, residual, and at +60 uA a fringe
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
set with_fringe [expr {$imbalance > 50e-6}]
set stop [expr {$with_fringe ? $fringe_end : $window_end}]

set common [circuit $root $folder $imbalance]
set header "* calibration\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"

# transient deck
# the sine sets no breakpoints and gets about 11 points a cycle, too few for the amplitude measure,
# so a marker on a lone resistor puts a breakpoint every 0.5 ns during the fringe
set fringe ""
if {$with_fringe} {
    set marks {}
    set count [expr {int(round(($fringe_end - $fringe_start) / 0.5e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend marks [format %.6e [expr {$fringe_start + $i * 0.5e-9}]] [expr {$i % 2 ? "1m" : 0}]
    }
    append fringe "ifringe 0 in sin(0 $fringe_amplitude $fringe_frequency $fringe_start)\n"
    append fringe "vmark mark 0 pwl(0 0 [join $marks { }])\nrmark mark 0 1k\n"
}
set transient [string map [list @COMMON@ $common @FRINGE@ $fringe @FOLDER@ $folder @STOP@ $stop \
    @RESET@ $reset_release @CAL@ $cal_rise @RESET1@ [expr {$reset_release + 1e-9}] @CAL1@ [expr {$cal_rise + 1e-9}]] {
@COMMON@
.include @FOLDER@/cosim.inc

* supplies, VCC first, then VDDL, then the bias reference
vcc vcc 0 pwl(0 0 0.1u 0 0.6u {vdd})
vddl vddl 0 pwl(0 0 0.8u 0 1.0u {vddl})
ibias vcc ibias pwl(0 0 1.2u 0 1.4u 100u)

* clock, reset and start through 100 ohm with 1 ns edges
vclk clk_source 0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 @RESET@ 0 @RESET1@ {vddl})
rrst rst_source rst_n 100
vcal cal_source 0 pwl(0 0 @CAL@ 0 @CAL1@ {vddl})
rcal cal_source cal 100

* fringe
@FRINGE@
xlogic clk rst_n cal cmp code6 code5 code4 code3 code2 code1 code0 half en cmpclk done vddl 0 cal_cosim
}]

write_file [file join $folder transient.sp] "$header$transient\n.end\n"
set devices [netlist::devices [netlist::read [file join $folder transient.sp]] npn13G2]
if {[llength $devices] < 20} {
    fail "only [llength $devices] npn13G2 instances found in the netlist"
}
set saved {v(outp) v(outn) v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)}
set vce_lines {}
set nodes {}
foreach device $devices {
    lassign $device path terminals
    lassign $terminals collector base emitter
    foreach node [list $collector $emitter] {
        if {$node ne "0" && "v($node)" ni $nodes} {
            lappend nodes "v($node)"
        }
    }
    set difference [expr {$emitter eq "0" ? "v($collector)" : "v($collector) - v($emitter)"}]
    if {$collector eq "0"} {
        set difference "-v($emitter)"
    }
    lappend vce_lines "let vce = vecmax($difference)" "echo \"vce $path \$&vce\""
}
# trtol stays at the 1 that ngspice sets once XSPICE devices are present, because with 7
# three of 24 mismatch samples stalled with 'timestep too small' while the comparator regenerated
append transient "
.control
set num_threads=1
option klu
save [join [concat $saved $nodes] { }]
tran 10n $stop 0 10n
[join $vce_lines \n]
set filetype=binary
write $folder/transient.raw [join $saved { }]
.endc
.end
"
write_file [file join $folder transient.sp] "$header$transient"

set started [clock milliseconds]
set log [simulate [file join $folder transient.sp] [file join $folder transient.log]]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# highest VCE of any HBT over the whole run
set vce_paths {}
set vce_values {}
foreach {-> path value} [regexp -all -inline -line {^vce (\S+) (\S+)$} $log] {
    lappend vce_paths $path
    lappend vce_values $value
}
if {[llength $vce_values] != [llength $devices]} {
    fail "VCE was read for [llength $vce_values] of [llength $devices] HBTs"
}
lassign [measure::worst $vce_values max] vce_index vce_max
set vce_device [lindex $vce_paths $vce_index]

set plots [raw::read [file join $folder transient.raw]]
set plot [raw::plot $plots Transient*]
set time [raw::vector $plot time]
set outp [raw::vector $plot v(outp)]
set outn [raw::vector $plot v(outn)]
set differential [lmap p $outp n $outn {expr {$p - $n}}]

if {[measure::value_at $time [raw::vector $plot v(done)] $window_start] < $vddl / 2} {
    fail "DONE had not risen by [expr {$window_start * 1e6}] us"
}
set code 0
foreach bit {6 5 4 3 2 1 0} {
    if {[measure::value_at $time [raw::vector $plot v(code$bit)] $window_start] > $vddl / 2} {
        incr code [expr {1 << $bit}]
    }
}
set output_dc [measure::mean $time $differential $window_start $window_end]
if {$with_fringe} {
    set fringe_output [measure::amplitude $time $differential $fringe_frequency $fringe_measure $fringe_end]
}

# small-signal and DC deck at the final code
set sources {}
foreach bit {6 5 4 3 2 1 0} {
    set level [expr {($code >> $bit) & 1 ? "{vddl}" : 0}]
    lappend sources "vcode$bit code${bit}_source 0 $level" "rcode$bit code${bit}_source code$bit 100"
}
set small [string map [list @COMMON@ $common @SOURCES@ [join $sources \n] @FOLDER@ $folder] {
@COMMON@

* supplies and reference
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ibias vcc ibias 100u

* logic held at the final code, with HALF and EN high and the comparator idle
@SOURCES@
vhalf half_source 0 {vddl}
rhalf half_source half 100
ven en_source 0 {vddl}
ren en_source en 100
vcmpclk cmpclk 0 0
inull 0 in dc 0

.control
set num_threads=1
save v(outp) v(outn)
ac dec 10 1e3 1e9
set filetype=binary
write @FOLDER@/ac.raw v(outp) v(outn)
alter ven dc = 0
dc inull -100u 100u 2u
write @FOLDER@/dc.raw v(outp) v(outn)
.endc
.end
}]
write_file [file join $folder small.sp] "$header$small"
simulate [file join $folder small.sp] [file join $folder small.log]

set ac [raw::plot [raw::read [file join $folder ac.raw]] AC*]
set frequency [lmap value [raw::vector $ac frequency] {lindex $value 0}]
set response [lmap p [raw::vector $ac v(outp)] n [raw::vector $ac v(outn)] {
    list [expr {[lindex $p 0] - [lindex $n 0]}] [expr {[lindex $p 1] - [lindex $n 1]}]
}]
set zt_dc [measure::magnitude_at $frequency $response 1e3]
set zt_fringe [measure::magnitude_at $frequency $response $fringe_frequency]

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
puts "vce_max_v = [format %.4f $vce_max]"
puts "zt_dc_dbohm = [format %.3f [measure::db20 $zt_dc]]"
puts "zt_fringe_dbohm = [format %.3f [measure::db20 $zt_fringe]]"
if {$with_fringe} {
    set error [measure::db20 [expr {$fringe_output / ($zt_fringe * $fringe_amplitude)}]]
    puts "fringe_error_db = [format %.4f [expr {abs($error)}]]"
}
puts stderr "calibration: highest VCE in $vce_device; transient took $seconds s"
