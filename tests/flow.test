package require tcltest 2.5
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
set caseDirectory [file join $testDirectory cases]
lappend auto_path [file join [file dirname $testDirectory] meas]
package require neebal::flow 1.0

# scratch files go under the system temporary folder, never the repository
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temporaryRoot $env(TMPDIR)
} else {
    set temporaryRoot /tmp
}
set scratch [file join $temporaryRoot neebal-flow-[pid]-[clock clicks]]
file mkdir $scratch
configure -tmpdir $scratch

# cases
# flow_finish.rpt is an excerpt of the flow's 6_finish.rpt without the rows of each path's table,
# and flow_route_drc.rpt is the violation report that the detailed router of an earlier run of the
# flow wrote at its fifth iteration. Neither format has comments.
set finish [file join $caseDirectory flow_finish.rpt]
set violations [file join $caseDirectory flow_route_drc.rpt]
set constraints [file join $caseDirectory flow_final.sdc]

proc readFile {path} {
    set channel [open $path r]
    set content [read $channel]
    close $channel
    return $content
}

proc writeFile {name content} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $content
    close $channel
    return $path
}

# the case with one string replaced, which must occur exactly once
proc edited {path name from to} {
    set content [readFile $path]
    set first [string first $from $content]
    if {$first < 0 || $first != [string last $from $content]} {
        error "'$from' does not occur exactly once in $path"
    }
    return [writeFile $name [string map [list $from $to] $content]]
}

# the case with the two paths of one report_checks section in the opposite order
proc swapped {type} {
    set lines [split [readFile $::finish] \n]
    set heading [lsearch -exact $lines "finish report_checks -path_delay $type"]
    set starts [lsearch -all -glob [lrange $lines $heading end] Startpoint:*]
    set first [expr {$heading + [lindex $starts 0]}]
    set second [expr {$heading + [lindex $starts 1]}]
    set end [expr {$heading + [lsearch -glob [lrange $lines $heading+2 end] ===*] + 2}]
    set reordered [concat [lrange $lines 0 $first-1] [lrange $lines $second $end-1] \
        [lrange $lines $first $second-1] [lrange $lines $end end]]
    return [writeFile swapped_$type.rpt [join $reordered \n]]
}

# known excerpts
test flow-1.1 {setup slack is read from the max paths} -body {
    flow::slack $finish max
} -result 249.45

test flow-1.2 {hold slack is read from the min paths} -body {
    flow::slack $finish min
} -result 0.12

test flow-1.3 {every path's corner and slack} -body {
    list [flow::Paths $finish max] [flow::Paths $finish min]
} -result {{{slow 499.21} {slow 249.45}} {{fast 500.18} {fast 0.12}}}

test flow-1.4 {power report lists both corners} -body {
    flow::corners $finish
} -result {slow fast}

test flow-1.5 {total power of each corner} -body {
    list [flow::power $finish slow] [flow::power $finish fast]
} -result {1.81e-06 2.69e-06}

test flow-1.6 {one violation in the router's report} -body {
    flow::violations $violations
} -result 1

test flow-1.7 {an empty router report holds no violation} -body {
    flow::violations [writeFile empty.rpt ""]
} -result 0

test flow-1.8 {derate factors of the written constraints} -body {
    flow::derate $constraints
} -result {0.9500 1.0500}

# worst of unequal values
test flow-2.1 {worst hold slack whichever path comes first} -body {
    list [flow::slack $finish min] [flow::slack [swapped min] min]
} -result {0.12 0.12}

test flow-2.2 {worst setup slack whichever path comes first} -body {
    list [flow::slack $finish max] [flow::slack [swapped max] max]
} -result {249.45 249.45}

test flow-2.3 {swapping reorders the paths} -body {
    list [flow::Paths [swapped min] min] [flow::Paths [swapped max] max]
} -result {{{fast 0.12} {fast 500.18}} {{slow 249.45} {slow 499.21}}}

test flow-2.4 {a negative slack is the worst} -body {
    flow::slack [edited $finish negative.rpt {499.21   slack (MET)} {-0.03   slack (VIOLATED)}] max
} -result -0.03

# missing and garbled reports
test flow-3.1 {missing final report fails} -body {
    flow::slack [file join $scratch none.rpt] max
} -returnCodes error -match glob -result {flow: cannot open *none.rpt*}

test flow-3.2 {missing router report fails} -body {
    flow::violations [file join $scratch none.rpt]
} -returnCodes error -match glob -result {flow: cannot open *}

test flow-3.3 {missing constraints fail} -body {
    flow::derate [file join $scratch none.sdc]
} -returnCodes error -match glob -result {flow: cannot open *}

test flow-3.4 {missing section fails} -body {
    flow::slack [edited $finish nosection.rpt {finish report_checks -path_delay min} {finish report_checks}] min
} -returnCodes error -match glob -result {*0 sections 'finish report_checks -path_delay min'*}

test flow-3.5 {unreadable slack fails} -body {
    flow::slack [edited $finish garbled.rpt {0.12   slack (MET)} {0.l2   slack (MET)}] min
} -returnCodes error -match glob -result {*unreadable slack line '0.l2   slack (MET)'*}

test flow-3.6 {path without a slack fails} -body {
    flow::slack [edited $finish noslack.rpt {249.45   slack (MET)} {}] max
} -returnCodes error -match glob -result {*has no slack}

test flow-3.7 {path without a corner fails} -body {
    flow::slack [edited $finish nocorner.rpt "Path Group: clk\nPath Type: min\nCorner: fast\n" \
        "Path Group: clk\nPath Type: min\n"] min
} -returnCodes error -match glob -result {*has no corner}

test flow-3.8 {section without paths fails} -body {
    set content [readFile $finish]
    set start [string first "finish report_checks -path_delay max" $content]
    set end [string first "==========" $content $start]
    set text [string replace $content $start $end-1 "finish report_checks -path_delay max\n[string repeat - 74]\nNo paths found.\n\n"]
    flow::slack [writeFile nopaths.rpt $text] max
} -returnCodes error -match glob -result {*lists no path}

test flow-3.9 {unreadable power total fails} -body {
    flow::power [edited $finish badpower.rpt {2.69e-06 100.0%} {2.69e-0x 100.0%}] fast
} -returnCodes error -match glob -result {*unreadable total*fast}

test flow-3.10 {corner missing from the power report fails} -body {
    flow::power $finish typical
} -returnCodes error -match glob -result {*0 totals for corner typical*}

test flow-3.11 {violation cut short fails} -body {
    set text [join [lrange [split [readFile $violations] \n] 0 1] \n]
    flow::violations [writeFile short.rpt $text\n]
} -returnCodes error -match glob -result {*ends inside a violation}

test flow-3.12 {foreign line in the router report fails} -body {
    flow::violations [writeFile foreign.rpt "[readFile $violations]Number of violations = 1.\n"]
} -returnCodes error -match glob -result {*line 4 is no part of a violation*}

test flow-3.13 {constraints without a late derate fail} -body {
    flow::derate [edited $constraints nolate.sdc "set_timing_derate -late 1.0500\n" ""]
} -returnCodes error -match glob -result {*sets no late derate*}

test flow-3.14 {unknown path type fails} -body {
    flow::slack $finish typical
} -returnCodes error -result {flow: path type must be max or min, got 'typical'}

file delete -force $scratch
cleanupTests
