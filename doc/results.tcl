# writes the results tables of README.md from the values that a signoff run leaves
# usage: tclsh doc/results.tcl RUN_FOLDER RUN_NAME DUAL_FOLDER
# DUAL_FOLDER is neebal_dual's folder of the same signoff run
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/results.tcl RUN_FOLDER RUN_NAME DUAL_FOLDER"
    exit 2
}
lassign $argv folder run dual_folder
source [file join [file dirname [info script]] values.tcl]

proc results_table {folder run paths} {
    lassign [read_values $folder] order rows
    lassign [read_limits $paths] limits stretch
    set mixed [netlist_words]
    set lines [list "Run: $run." "" "| Row | Limit | Worst | Least | Greatest | Unit | Worst at | Netlist |" "|---|---|---|---|---|---|---|---|"]
    foreach row $order {
        if {![dict exists $limits $row]} {
            puts stderr "results: no limit for row $row"
            exit 1
        }
        lassign [dict get $limits $row] kind bound
        set values [dict get $rows $row]
        set figures [lmap entry $values {lindex $entry 0}]
        set index [worst_index $figures $kind $bound]
        lassign [lindex $values $index] value where unit netlist
        set limit [limit_text $kind $bound]
        set name [expr {[dict exists $stretch $row] ? "$row (stretch)" : $row}]
        set netlist [source_of $row $netlist $mixed]
        set bounds [bounds_of $kind $bound]
        set shown [lmap figure [list $value [measure::minimum $figures] [measure::maximum $figures]] {rounded $figure $bounds}]
        lappend lines "| $name | $limit | [join $shown { | }] | $unit | $where | $netlist |"
    }
    return [join $lines \n]
}

replace_between README.md "<!-- results -->" "<!-- end of results -->" \
    [results_table $folder $run {signoff/neebal.limits.toml signoff/neebal.toml}]
replace_between README.md "<!-- dual results -->" "<!-- end of dual results -->" \
    [results_table $dual_folder $run signoff/neebal_dual.toml]
