# resistance of the output stage's wiring on each side, from its resistive extraction
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root meas]
package require neebal::meas 1.0

set path [lindex [concat $argv build/extracted/output_stage.spice] 0]
set lines [netlist::read $path]
set resistors [wiring::resistors $lines]
if {![llength $resistors]} {
    puts stderr "wiring: $path holds no wire resistor; extract the output stage with parasitics = \"rc\""
    exit 1
}

puts [format "%-6s %12s %12s %12s" side emitters pad total]
foreach termination [wiring::terminations $lines {OUTP OUTN}] {
    lassign $termination port emitter inner outer
    set near [wiring::between $resistors $emitter $inner]
    set far [wiring::between $resistors $outer $port]
    puts [format "%-6s %12.3f %12.3f %12.3f" $port $near $far [expr {$near + $far}]]
}
