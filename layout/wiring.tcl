# resistance of the output stage's wiring on each side, from its resistive extraction
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root meas]
package require neebal::meas 1.0

set path [lindex [concat $argv build/extracted/output_stage.spice] 0]
set lines [netlist::read $path]
set resistors [wiring::resistors $lines]
set terminations [wiring::terminations $lines {OUTP OUTN}]
foreach termination $terminations {
    lassign $termination port emitter inner outer
    if {$inner eq $emitter || $outer eq $port} {
        puts stderr "wiring: $port has no wire resistor in $path; extract the output stage with parasitics = \"rc\""
        exit 1
    }
}

puts [format "%-6s %12s %12s %12s" side emitters pad total]
foreach termination $terminations {
    lassign $termination port emitter inner outer
    set near [wiring::between $resistors $emitter $inner]
    set far [wiring::between $resistors $outer $port]
    puts [format "%-6s %12.3f %12.3f %12.3f" $port $near $far [expr {$near + $far}]]
}
