# table of the dual calibration runs that make dual-corners leaves under FOLDER, printed and written
# to FOLDER/summary.md; usage: tclsh benches/dual_corners.tcl FOLDER RUNS [FLAGS]
set root [file normalize [file join [file dirname [info script]] ..]]
set bench dual_corners
source [file join $root benches bench.tcl]

if {[llength $argv] < 2 || ![string is integer -strict [lindex $argv 1]]} {
    fail "usage: tclsh benches/dual_corners.tcl FOLDER RUNS \[FLAGS\]"
}
lassign $argv folder expected flags

set figures {final_code_a final_code_b residual_a_signed_ua residual_b_signed_ua vce_max_v lv_max_v
    fringe_error_db time_points transient_cpu_s}
set limits {residual_a_signed_ua 2 residual_b_signed_ua 2 vce_max_v 1.5 lv_max_v 1.32 fringe_error_db 1}

set logs [lsort [glob -nocomplain -directory $folder */spec/dual_calibration/*/command.log]]
if {[llength $logs] != $expected} {
    fail "[llength $logs] runs found under $folder, not $expected"
}

set rows {}
set missed 0
foreach log $logs {
    set run [file tail [file dirname $log]]
    if {![regexp {^(.+)_imbalance_a_ua_(\S+)_imbalance_b_ua_(\S+)$} $run -> corner imbalance_a imbalance_b]} {
        fail "$run does not name a corner and both imbalances"
    }
    set text [read_file $log]
    set row [list $corner $imbalance_a $imbalance_b]
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "$name is missing from $log"
        }
        if {[dict exists $limits $name] && abs($value) > [dict get $limits $name]} {
            incr missed
        }
        lappend row $value
    }
    lappend rows $row
}

set heading {Corner {A (uA)} {B (uA)} {CODE A} {CODE B} {Residual A (uA)} {Residual B (uA)} {VCE (V)}
    {Thin oxide (V)} {Fringe error (dB)} {Time points} {Transient CPU (s)}}
set lines [list "| [join $heading { | }] |" "|[string repeat ---| [llength $heading]]"]
foreach row [lsort -index 0 $rows] {
    lappend lines "| [join $row { | }] |"
}
set netlist [expr {"--schematic" in $flags ? "every block on its schematic" :
    "the core, the DAC and the output stage extracted from their layouts, the other blocks on their schematics"}]
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    set commit unknown
} elseif {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
    append commit " with uncommitted changes"
}
set summary "# Dual calibration at the other corners and pairs

Made by `make dual-corners` on commit $commit, with $netlist.
The residuals are signed, input-referred, and held to the specification's 2 uA;\
VCE to 1.5 V, the thin-oxide voltage to 1.32 V and the fringe error to 1 dB.
[switch $missed {0 {string cat "Every figure is within its limit."} 1 {string cat "One figure misses its limit."}
    default {string cat "$missed figures miss their limits."}}]

[join $lines \n]
"
write_file [file join $folder summary.md] $summary
puts [join $lines \n]
puts "summary in [file join $folder summary.md]"
exit [expr {$missed > 0}]
