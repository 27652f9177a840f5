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

# response of gain / (1 + s / (q w0) + s^2 / w0^2), 40 points a decade
proc biquad {gain natural quality {sign 1}} {
    set pi [expr {acos(-1.0)}]
    set frequencies {}
    set response {}
    for {set step 0} {$step <= 280} {incr step} {
        set frequency [expr {1e3 * 10 ** ($step / 40.0)}]
        set x [expr {$frequency / $natural}]
        set re [expr {1 - $x * $x}]
        set im [expr {$x / $quality}]
        set scale [expr {$sign * $gain / ($re * $re + $im * $im)}]
        lappend frequencies [list $frequency 0.0]
        lappend response [list [expr {$scale * $re}] [expr {-$scale * $im}]]
    }
    return [list $frequencies $response]
}

proc saturating {slope limit null} {
    set inputs {}
    set outputs {}
    for {set step -200} {$step <= 200} {incr step} {
        set input [expr {$step * 1e-6}]
        lappend inputs $input
        lappend outputs [expr {$limit * tanh($slope * ($input - $null) / $limit)}]
    }
    return [list $inputs $outputs]
}

test biquad-known {a known second-order response gives back its figures} -body {
    lassign [biquad 5000.0 2.0e9 0.6] frequencies response
    set fit [fit::biquad $frequencies $response 10e6]
    list [expr {[dict get $fit gain] / 5000.0}] [expr {[dict get $fit natural_frequency] / 2.0e9}] \
        [expr {[dict get $fit quality] / 0.6}]
} -match regexp -result {^0\.99\d+ (0\.99\d+|1\.00\d+) (0\.99\d+|1\.00\d+)$}

test biquad-peaking {a peaking response is told from a damped one} -body {
    lassign [biquad 5000.0 1.0e9 1.2] frequencies response
    dict get [fit::biquad $frequencies $response 10e6] quality
} -match within -result {1.2 0.01}

test biquad-inverted {an inverted output keeps its natural frequency} -body {
    lassign [biquad 5000.0 2.0e9 0.6 -1] frequencies response
    expr {[dict get [fit::biquad $frequencies $response 10e6] natural_frequency] / 1e9}
} -match within -result {2.0 0.02}

test biquad-one-pole {a single pole never reaches 90 degrees and fails} -body {
    set frequencies {}
    set response {}
    foreach frequency {1e6 1e7 1e8 1e9 1e10} {
        set x [expr {$frequency / 1e9}]
        lappend frequencies [list $frequency 0.0]
        lappend response [list [expr {1 / (1 + $x * $x)}] [expr {-$x / (1 + $x * $x)}]]
    }
    fit::biquad $frequencies $response 1e7
} -returnCodes error -match glob -result {fit: the phase never falls 90 degrees*}

test biquad-garbled {a garbled response value fails} -body {
    fit::biquad {1e6 1e7 1e8} {{1 0} {0.5 x} {0.1 -0.5}} 1e6
} -returnCodes error -match glob -result {fit: response holds*}

test compression-known {a tanh transfer compresses where tanh(x)/x falls 1 dB} -body {
    lassign [saturating 5000.0 0.5 0.0] inputs outputs
    set fit [fit::compression $inputs $outputs 1.0]
    set expected [expr {[fit::tanh_argument 1.0] * 0.5 / 5000.0}]
    list [expr {[dict get $fit low] / $expected}] [expr {[dict get $fit high] / $expected}]
} -match regexp -result {^(0\.99\d+|1\.00\d+) (0\.99\d+|1\.00\d+)$}

test compression-null {the null and the slope follow an offset transfer} -body {
    lassign [saturating 5000.0 0.5 3.2e-6] inputs outputs
    set fit [fit::compression $inputs $outputs 1.0]
    list [format %.2f [expr {[dict get $fit null] * 1e6}]] [format %.0f [dict get $fit slope]]
} -result {3.20 5000}

test compression-sides {unequal sides are kept apart in both orders} -body {
    set inputs {}
    set outputs {}
    for {set step -200} {$step <= 200} {incr step} {
        set input [expr {$step * 1e-6}]
        lappend inputs $input
        set limit [expr {$input < 0 ? 0.25 : 0.5}]
        lappend outputs [expr {$limit * tanh(5000.0 * $input / $limit)}]
    }
    set fit [fit::compression $inputs $outputs 1.0]
    expr {[dict get $fit high] / [dict get $fit low]}
} -match within -result {2.0 0.02}

test compression-linear {a transfer that never compresses fails} -body {
    fit::compression {-2e-6 -1e-6 0 1e-6 2e-6} {-0.01 -0.005 0 0.005 0.01} 1.0
} -returnCodes error -match glob -result {fit: the transfer does not compress*}

test tanh-argument {tanh(x)/x falls 1 dB at x near 0.61} -body {
    set x [fit::tanh_argument 1.0]
    expr {20 * log10(tanh($x) / $x)}
} -match within -result {-1.0 1e-9}

cleanupTests
