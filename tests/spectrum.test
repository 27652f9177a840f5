package require tcltest 2.5
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testDirectory] meas]
package require neebal::meas 1.0

proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch within within

proc tones {count pairs} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set value 0.0
        foreach {bin amplitude} $pairs {
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $index / $count)}]
        }
        lappend values $value
    }
    return $values
}

test spectrum-tone {a sine on a bin centre reads its amplitude} -body {
    lindex [spectrum::amplitudes [tones 256 {20 0.3}]] 20
} -match within -result {0.3 1e-9}

test spectrum-two-tones {two tones of unequal amplitude land in their own bins} -body {
    set amplitudes [spectrum::amplitudes [tones 512 {31 1.0 100 0.01}]]
    list [format %.4f [lindex $amplitudes 31]] [format %.5f [lindex $amplitudes 100]] \
        [expr {[lindex $amplitudes 60] < 1e-9}]
} -result {1.0000 0.01000 1}

test spectrum-dc {a constant reads its own value in bin 0} -body {
    lindex [spectrum::amplitudes [lrepeat 64 2.5]] 0
} -match within -result {2.5 1e-9}

test spectrum-length {a count that is no power of two fails} -body {
    spectrum::amplitudes [lrepeat 100 1.0]
} -returnCodes error -match glob -result {spectrum: the sample count must be a power of two*}

test spectrum-garbled {a non-numeric sample fails} -body {
    spectrum::amplitudes {0 1 x 1}
} -returnCodes error -match glob -result {measure: samples holds a non-numeric value*}

cleanupTests
