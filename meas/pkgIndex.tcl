package ifneeded neebal::meas 1.0 [list apply {{dir} {
    source [file join $dir raw.tcl]
    source [file join $dir measure.tcl]
    source [file join $dir netlist.tcl]
    source [file join $dir fit.tcl]
    source [file join $dir spectrum.tcl]
    source [file join $dir wiring.tcl]
    package provide neebal::meas 1.0
}} $dir]
package ifneeded neebal::flow 1.0 [list apply {{dir} {
    source [file join $dir flow.tcl]
    package provide neebal::flow 1.0
}} $dir]
