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

# a transfer that compresses on each side as the model's limiter does, with its null at NULL
proc limiting {slope null low high sharpness} {
    set inputs {}
    set outputs {}
    for {set step -300} {$step <= 300} {incr step} {
        set input [expr {$step * 1e-6}]
        set distance [expr {$input - $null}]
        set limit [expr {$distance > 0 ? $high : $low}]
        lappend inputs $input
        lappend outputs [expr {$slope * [fit::limited $distance $limit $sharpness]}]
    }
    return [list $inputs $outputs]
}

test limiter-known {a limiter transfer gives back its limits and sharpness} -body {
    lassign [limiting 5800.0 0.0 80e-6 70e-6 3.3] inputs outputs
    set fit [fit::limiter $inputs $outputs]
    list [format %.3f [expr {[dict get $fit low limit] / 80e-6}]] [format %.3f [expr {[dict get $fit high limit] / 70e-6}]] \
        [format %.2f [dict get $fit low sharpness]] [format %.2f [dict get $fit high sharpness]]
} -result {1.000 1.000 3.30 3.30}

test limiter-sides {unequal sides are kept apart in both orders} -body {
    lassign [limiting 5800.0 0.0 140e-6 70e-6 3.0] inputs outputs
    set first [fit::limiter $inputs $outputs]
    lassign [limiting 5800.0 0.0 70e-6 140e-6 3.0] inputs outputs
    set second [fit::limiter $inputs $outputs]
    list [format %.2f [expr {[dict get $first low compression] / [dict get $first high compression]}]] \
        [format %.2f [expr {[dict get $second low compression] / [dict get $second high compression]}]]
} -result {2.00 0.50}

test limiter-compression {the compression points are where the limiter falls 1 dB} -body {
    lassign [limiting 5800.0 4e-6 80e-6 70e-6 2.5] inputs outputs
    set fit [fit::limiter $inputs $outputs]
    set edge [dict get $fit high compression]
    list [format %.2f [expr {[dict get $fit null] * 1e6}]] \
        [format %.3f [measure::db20 [expr {[fit::limited $edge [dict get $fit high limit] [dict get $fit high sharpness]] / $edge}]]]
} -result {4.00 -1.000}

test limiter-inverted {an inverted transfer, whose slope is negative, keeps its sides} -body {
    lassign [limiting -5800.0 0.0 100e-6 50e-6 3.0] inputs outputs
    set fit [fit::limiter $inputs $outputs]
    list [format %.0f [dict get $fit slope]] [format %.2f [expr {[dict get $fit low limit] / [dict get $fit high limit]}]]
} -result {-5800 2.00}

test limiter-short {a transfer that ends before either side compresses fails} -body {
    lassign [limiting 5800.0 0.0 1e-3 1e-3 3.0] inputs outputs
    fit::limiter $inputs $outputs
} -returnCodes error -match glob -result {fit: the transfer does not compress*}

test limiter-garbled {a garbled transfer value fails} -body {
    lassign [limiting 5800.0 0.0 80e-6 70e-6 3.0] inputs outputs
    fit::limiter $inputs [lreplace $outputs 10 10 nan]
} -returnCodes error -match glob -result {measure: ordinate holds a non-numeric value*}

# input noise density of the shape that fit::noise_shape fits, 20 points a decade from 10 kHz to 6 GHz
proc noise_density {white flicker shelf corner rising} {
    set frequencies {}
    set densities {}
    for {set step 0} {$step <= 115} {incr step} {
        set frequency [expr {1e4 * 10 ** ($step / 20.0)}]
        lappend frequencies $frequency
        lappend densities [expr {$white * sqrt(1 + $flicker / $frequency + $shelf / (1 + ($frequency / $corner) ** 2) +
                                                ($frequency / $rising) ** 2)}]
    }
    return [list $frequencies $densities]
}

test noise-shape-known {a density of the fitted shape gives back its terms} -body {
    lassign [noise_density 3.45e-12 1.2e5 1.9 2.4e6 1.64e9] frequencies densities
    set fit [fit::noise_shape $frequencies $densities]
    lmap {name value} {white 3.45e-12 flicker 1.2e5 shelf 1.9 corner 2.4e6 rising 1.64e9} {
        format %.3f [expr {[dict get $fit $name] / $value}]
    }
} -result {1.000 1.000 1.000 1.000 1.000}

test noise-shape-doubled {twice the density gives twice the white density and the same corners} -body {
    lassign [noise_density 6.9e-12 1.2e5 1.9 2.4e6 1.64e9] frequencies densities
    set fit [fit::noise_shape $frequencies $densities]
    list [format %.3f [expr {[dict get $fit white] / 3.45e-12}]] [format %.3f [expr {[dict get $fit rising] / 1.64e9}]]
} -result {2.000 1.000}

test noise-shape-negative {a negative density fails} -body {
    lassign [noise_density 3.45e-12 1.2e5 1.9 2.4e6 1.64e9] frequencies densities
    fit::noise_shape $frequencies [lreplace $densities 5 5 -1e-12]
} -returnCodes error -match glob -result {fit: the noise shape needs positive frequencies and densities*}

test noise-shape-falling {a density that falls at high frequency has no rising term and fails} -body {
    set frequencies {}
    set densities {}
    for {set step 0} {$step <= 115} {incr step} {
        set frequency [expr {1e4 * 10 ** ($step / 20.0)}]
        lappend frequencies $frequency
        lappend densities [expr {3e-12 / sqrt(1 + ($frequency / 1e9) ** 2)}]
    }
    fit::noise_shape $frequencies $densities
} -returnCodes error -match glob -result {fit: no shelf corner gives a noise shape*}

test noise-shape-garbled {a garbled density fails} -body {
    lassign [noise_density 3.45e-12 1.2e5 1.9 2.4e6 1.64e9] frequencies densities
    fit::noise_shape $frequencies [lreplace $densities 5 5 x]
} -returnCodes error -match glob -result {measure: ordinate holds a non-numeric value*}

cleanupTests
