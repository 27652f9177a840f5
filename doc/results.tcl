# writes the results table of README.md from the values that a signoff run leaves
# usage: tclsh doc/results.tcl RUN_FOLDER RUN_NAME
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/results.tcl RUN_FOLDER RUN_NAME"
    exit 2
}
lassign $argv folder run
package require csv
lappend auto_path [file join [file dirname [info script]] .. meas]
package require neebal::meas

set channel [open [file join $folder spec values.csv] r]
set header [csv::split [gets $channel]]
if {$header ne {row where value unit netlist}} {
    puts stderr "results: unexpected columns in values.csv: $header"
    exit 1
}
set order {}
set rows [dict create]
while {[gets $channel line] >= 0} {
    if {$line eq ""} continue
    lassign [csv::split $line] row where value unit netlist
    if {![dict exists $rows $row]} {
        lappend order $row
    }
    dict lappend rows $row [list $value $where $unit $netlist]
}
close $channel

# a TOML file read as plain lines, each paired with the name of the table above it
proc named_lines {path} {
    set channel [open $path r]
    set pairs {}
    set current ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^name = "(\w+)"} $line -> current]} continue
        if {$current ne ""} {
            lappend pairs $current $line
        }
    }
    close $channel
    return $pairs
}

# limits from the locked file
set limits [dict create]
set stretch [dict create]
foreach {name line} [named_lines signoff/neebal.limits.toml] {
    if {[regexp {^(min|max) = (\S+)} $line -> kind bound]} {
        dict set limits $name [list $kind $bound]
    }
    if {$line eq "stretch = true"} {
        dict set stretch $name 1
    }
}

# drawn cells of the configuration
# signoff calls a row "schematic" whenever any block in it is, so the drawn ones are named here
set drawn {}
foreach {name line} [named_lines benches/receiver.toml] {
    if {[regexp {^layout = "} $line]} {
        lappend drawn $name
    }
}
set mixed [expr {[llength $drawn] ? "extracted [join $drawn {, }], schematic elsewhere" : "schematic"}]

set lines [list "Run: $run." "" "| Row | Limit | Worst | Least | Greatest | Unit | Worst at | Netlist |" "|---|---|---|---|---|---|---|---|"]
foreach row $order {
    if {![dict exists $limits $row]} {
        puts stderr "results: no limit for row $row"
        exit 1
    }
    lassign [dict get $limits $row] kind bound
    set values [dict get $rows $row]
    set figures [lmap entry $values {lindex $entry 0}]
    lassign [measure::worst $figures $kind] index
    lassign [lindex $values $index] value where unit netlist
    set limit [expr {$kind eq "min" ? "at least $bound" : "at most $bound"}]
    set name [expr {[dict exists $stretch $row] ? "$row (stretch)" : $row}]
    set netlist [string map [list configured "RTL in Icarus" schematic $mixed] $netlist]
    lappend lines "| $name | $limit | $value | [measure::minimum $figures] | [measure::maximum $figures] | $unit | $where | $netlist |"
}
set table [join $lines \n]

set channel [open README.md r]
set text [read $channel]
close $channel
set start [string first "<!-- results -->\n" $text]
set end [string first "<!-- end of results -->" $text]
if {$start < 0 || $end < $start} {
    puts stderr "results: README.md has no results markers"
    exit 1
}
set text "[string range $text 0 [expr {$start + 16}]]$table\n[string range $text $end end]"
set channel [open README.md w]
puts -nonewline $channel $text
close $channel
