#!/usr/bin/env tclsh

cd [file join [file dirname [info script]] .. ..]

set build build/logic
set design rtl/neebal_cal.sv
if {![info exists env(PDK_ROOT)]} {
    puts "FAIL PDK_ROOT is not set"
    puts "0 passed, 1 failed"
    exit 1
}
set cell_models [lmap name {sg13g2_udp.v sg13g2_stdcell.v} {
    file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog $name
}]
set passed 0
set failed 0

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0 || $passed == 0}]
}

proc fail {message} {
    global failed
    puts "FAIL $message"
    incr failed
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
        finish
    }
}

set benches [lsort [glob -nocomplain tests/logic/*_tb.sv]]
if {![llength $benches]} {
    fail "no testbench in tests/logic"
    finish
}
file mkdir $build

foreach bench $benches {
    set name [file rootname [file tail $bench]]
    set image [file join $build $name.vvp]

    # compile
    file delete -force $image
    if {[catch {exec iverilog -g2012 -s [file rootname [file tail $bench]] -o $image $design $bench {*}$cell_models 2>@1} message]} {
        puts $message
        fail "$name does not compile"
        continue
    }

    # run
    # the bench prints its own total last, so a bench that stops early is caught by its absence
    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts $output
        fail "$name exited with an error"
        continue
    }
    set cases {0 0}
    set total {}
    foreach line [split $output \n] {
        if {[regexp {^(\d+) passed, (\d+) failed$} $line -> bench_passed bench_failed]} {
            set total [list $bench_passed $bench_failed]
            continue
        }
        puts $line
        if {[string match "PASS *" $line]} {
            lset cases 0 [expr {[lindex $cases 0] + 1}]
        } elseif {[string match "FAIL *" $line]} {
            lset cases 1 [expr {[lindex $cases 1] + 1}]
        }
    }
    incr passed [lindex $cases 0]
    incr failed [lindex $cases 1]
    if {$total eq ""} {
        fail "$name did not finish"
    } elseif {$total ne $cases} {
        fail "$name printed a total of $total for [lindex $cases 0] passes and [lindex $cases 1] failures"
    }
}

finish
