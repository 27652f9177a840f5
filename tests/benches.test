package require tcltest 2.5
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
set projectRoot [file dirname $testDirectory]

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temporaryRoot $env(TMPDIR)
} else {
    set temporaryRoot /tmp
}
set scratch [file join $temporaryRoot neebal-benches-[pid]-[clock clicks]]

# a copy of the project's benches, cells and measurement package with no build folder
proc project_copy {name} {
    set root [file join $::scratch $name]
    file mkdir $root
    foreach folder {benches cells meas} {
        file copy [file join $::projectRoot $folder] [file join $root $folder]
    }
    file mkdir [file join $root run]
    return $root
}

# the calibration bench as signoff starts it, with a header and netlist that hold nothing
proc run_calibration {root} {
    set folder [file join $root run]
    foreach name {header.spice netlist.spice} {
        close [open [file join $folder $name] w]
    }
    set environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder netlist.spice] SIGNOFF_IMBALANCE_UA 60 SIGNOFF_VDDL 1.2]
    set saved [array get ::env]
    array set ::env $environment
    set status [catch {exec [info nameofexecutable] [file join $root benches calibration.tcl] 2>@1} output]
    array unset ::env
    array set ::env $saved
    return [list $status $output]
}

test calibration-without-image {the calibration bench fails at once when the logic's image is missing} -body {
    lassign [run_calibration [project_copy bare]] status output
    list $status [regexp {build/rtl/neebal_cal\.vvp is missing} $output]
} -result {1 1}

test calibration-with-image {with an image present the bench goes on to read its empty netlist} -body {
    set root [project_copy built]
    file mkdir [file join $root build rtl]
    close [open [file join $root build rtl neebal_cal.vvp] w]
    lassign [run_calibration $root] status output
    list $status [regexp {neebal_cal\.vvp is missing} $output] [regexp {^netlist: .* unknown subcircuit} $output]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
