set testDirectory [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $testDirectory *.test]]
if {![llength $files]} {
    puts "no test files in $testDirectory"
    puts "0 passed, 1 failed"
    exit 1
}

# each file in its own interpreter process
set passed 0
set failed 0
set results {}
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output

    set pattern {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$}
    if {![regexp -line $pattern $output -> total filePassed fileSkipped fileFailed]} {
        lappend results "$name: could not be loaded"
        incr failed
        continue
    }

    # a skipped test did not run, so it counts as failed
    incr passed $filePassed
    incr failed [expr {$fileFailed + $fileSkipped}]
    set line "$name: $filePassed passed, [expr {$fileFailed + $fileSkipped}] failed"
    if {$fileSkipped} {
        append line " ($fileSkipped skipped)"
    }
    if {$status} {
        append line ", then exited with an error"
        incr failed
    }
    lappend results $line
}

puts [join $results \n]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
