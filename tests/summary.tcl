# runs each test suite given as an argument and adds up their closing lines
set passed 0
set failed 0
set broken 0
foreach command $argv {
    puts "== $command"
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    set last [lindex [split [string trim $output] \n] end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> suite_passed suite_failed]} {
        puts "summary: '$command' did not close with a count"
        incr broken
        continue
    }
    incr passed $suite_passed
    incr failed $suite_failed
    if {$status && $suite_failed == 0} {
        puts "summary: '$command' exited with an error"
        incr broken
    }
}
set channel [open build/test-summary.txt w]
puts $channel "$passed passed, [expr {$failed + $broken}] failed"
close $channel
puts "$passed passed, [expr {$failed + $broken}] failed"
exit [expr {$failed + $broken > 0}]
