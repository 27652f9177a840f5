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

test densities-tone {a sine on a bin centre holds half its amplitude squared over its bins} -body {
    set densities [spectrum::densities [tones 1024 {100 0.3}] 1e-9]
    set resolution [expr {1e9 / 1024}]
    spectrum::band_power $densities $resolution [expr {97 * $resolution}] [expr {103 * $resolution}]
} -match within -result {0.045 1e-9}

test densities-white {the densities of a sequence sum to its mean square} -body {
    set values {}
    set state 12345
    for {set index 0} {$index < 4096} {incr index} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend values [expr {$state / 2147483648.0 - 0.5}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 4096.0}]
    set values [lmap value $values {expr {$value - $mean}}]
    set square [expr {[tcl::mathop::+ {*}[lmap value $values {expr {$value * $value}}]] / 4096.0}]
    set densities [spectrum::densities $values 2e-9]
    set total [spectrum::band_power $densities [expr {1 / (4096 * 2e-9)}] 0 [expr {1 / (2 * 2e-9)}]]
    expr {$total / $square}
} -match within -result {1.0 0.05}

test densities-interval {halving the sample interval halves the density of the same samples} -body {
    set values [tones 256 {10 1.0 40 0.5}]
    set slow [lindex [spectrum::densities $values 2e-9] 40]
    set fast [lindex [spectrum::densities $values 1e-9] 40]
    expr {$slow / $fast}
} -match within -result {2.0 1e-9}

test band-power-bins {only the bins inside the band count, in either order of the tones} -body {
    set resolution [expr {1e9 / 512}]
    set first [spectrum::densities [tones 512 {20 1.0 100 0.1}] 1e-9]
    set second [spectrum::densities [tones 512 {20 0.1 100 1.0}] 1e-9]
    list [format %.4f [spectrum::band_power $first $resolution 0 [expr {50 * $resolution}]]] \
        [format %.4f [spectrum::band_power $second $resolution 0 [expr {50 * $resolution}]]]
} -result {0.5000 0.0050}

test band-power-outside {a band past the spectrum fails} -body {
    spectrum::band_power {1 1 1 1 1} 1.0 0 10
} -returnCodes error -match glob -result {spectrum: the band*leaves the spectrum*}

test densities-garbled {a non-numeric sample fails} -body {
    spectrum::densities {0 1 x 1} 1e-9
} -returnCodes error -match glob -result {measure: samples holds a non-numeric value*}

test densities-interval-missing {a missing sample interval fails} -body {
    spectrum::densities {0 1 0 -1} {}
} -returnCodes error -match glob -result {measure: interval is not a number*}

cleanupTests
