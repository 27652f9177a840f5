if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots/calibration.tcl RUN_FOLDER OUTPUT"
    exit 2
}
lassign $argv folder output
lappend auto_path [file join [file dirname [info script]] .. .. meas]
package require neebal::meas

proc fail {message} {
    puts stderr "calibration plot: $message"
    exit 1
}

# logic threshold from the run's own header
set header [file join $folder header.spice]
if {[catch {open $header r} channel]} {
    fail "cannot open $header"
}
set text [read $channel]
close $channel
if {![regexp -line {^\.param vddl=(\S+)$} $text -> vddl] || ![string is double -strict $vddl]} {
    fail "no '.param vddl=' line in $header"
}
set threshold [expr {$vddl / 2}]

if {[catch {raw::plot [raw::read [file join $folder transient.raw]] Transient*} plot]} {
    fail $plot
}
set vectors [dict create]
foreach name {time outp outn done code6 code5 code4 code3 code2 code1 code0} {
    set vector [expr {$name eq "time" ? $name : "v($name)"}]
    if {[catch {raw::vector $plot $vector} values]} {
        fail $values
    }
    dict set vectors $name $values
}
set time [dict get $vectors time]

set lines [list "# time_us differential_mv code done"]
for {set index 0} {$index < [llength $time]} {incr index} {
    set code 0
    foreach bit {6 5 4 3 2 1 0} {
        if {[lindex [dict get $vectors code$bit] $index] > $threshold} {
            incr code [expr {1 << $bit}]
        }
    }
    set done [expr {[lindex [dict get $vectors done] $index] > $threshold}]
    set differential [expr {[lindex [dict get $vectors outp] $index] - [lindex [dict get $vectors outn] $index]}]
    lappend lines [format "%.6f %.4f %d %d" [expr {[lindex $time $index] * 1e6}] \
        [expr {$differential * 1e3}] $code $done]
}

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
