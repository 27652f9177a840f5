namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

# second-order low-pass fitted to a small-signal response given as {re im} pairs:
# the gain at the reference frequency, the natural frequency where the phase has fallen
# 90 degrees below its value there, and the quality factor from the magnitude at that frequency
proc fit::biquad {frequencies response reference} {
    variable pi
    set frequencies [lmap value $frequencies {lindex $value 0}]
    set phases {}
    set magnitudes {}
    set index 0
    foreach value $response {
        lassign [concat $value 0.0] re im
        if {[llength $value] > 2 || ![measure::IsNumber $re] || ![measure::IsNumber $im]} {
            error "fit: response holds '$value' at index $index"
        }
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases [expr {atan2($im, $re)}]
        incr index
    }
    measure::Samples $frequencies $magnitudes
    measure::Number reference $reference

    # unwrapped phase, in degrees
    set unwrapped {}
    set previous [lindex $phases 0]
    set turns 0.0
    foreach phase $phases {
        set step [expr {$phase - $previous}]
        if {$step > $pi} {
            set turns [expr {$turns - 2 * $pi}]
        } elseif {$step < -$pi} {
            set turns [expr {$turns + 2 * $pi}]
        }
        lappend unwrapped [expr {($phase + $turns) * 180 / $pi}]
        set previous $phase
    }

    set gain [measure::magnitude_at $frequencies $response $reference]
    set start [measure::value_at $frequencies $unwrapped $reference]
    set above {}
    set shifted {}
    foreach frequency $frequencies phase $unwrapped {
        if {$frequency >= $reference} {
            lappend above [expr {log10($frequency)}]
            lappend shifted [expr {$phase - $start}]
        }
    }
    if {[llength $above] < 2} {
        error "fit: the response ends at the reference frequency $reference"
    }
    if {[catch {measure::crossing $above $shifted -90.0 falling}]} {
        error "fit: the phase never falls 90 degrees below its value at $reference Hz"
    }
    set natural [expr {10 ** [measure::crossing $above $shifted -90.0 falling]}]
    set quality [expr {[measure::magnitude_at $frequencies $response $natural] / $gain}]
    return [dict create gain $gain natural_frequency $natural quality $quality]
}

# compression of a DC transfer around its null: the null, the slope there, and the
# input distance on either side at which the output falls the given number of dB below the slope
proc fit::compression {inputs outputs level_db} {
    measure::Samples $inputs $outputs
    measure::Number level $level_db
    if {$level_db <= 0} {
        error "fit: the compression level must be positive, got $level_db"
    }
    set null [measure::crossing $inputs $outputs 0.0]

    # slope from the two samples that bracket the null
    set final [expr {[llength $inputs] - 2}]
    for {set index 0} {$index < $final} {incr index} {
        if {[lindex $inputs $index+1] >= $null} break
    }
    set slope [expr {([lindex $outputs $index+1] - [lindex $outputs $index]) /
                     double([lindex $inputs $index+1] - [lindex $inputs $index])}]
    if {$slope == 0} {
        error "fit: the transfer is flat at its null"
    }

    set ratio [expr {10 ** (-$level_db / 20.0)}]
    set below {}
    set above {}
    foreach input $inputs output $outputs {
        set distance [expr {$input - $null}]
        if {abs($distance) < 1e-30} continue
        set gain [expr {$output / ($slope * $distance)}]
        if {$distance < 0} {
            set below [linsert $below 0 [list [expr {-$distance}] $gain]]
        } else {
            lappend above [list $distance $gain]
        }
    }
    set result [dict create null $null slope $slope]
    foreach side {low high} points [list $below $above] {
        set distances [lmap point $points {lindex $point 0}]
        set gains [lmap point $points {lindex $point 1}]
        if {[llength $points] < 2 || [catch {measure::crossing $distances $gains $ratio falling} edge]} {
            error "fit: the transfer does not compress by $level_db dB on its $side side"
        }
        dict set result $side $edge
    }
    return $result
}

# argument x at which tanh(x)/x has fallen the given number of dB
proc fit::tanh_argument {level_db} {
    measure::Number level $level_db
    if {$level_db <= 0} {
        error "fit: the compression level must be positive, got $level_db"
    }
    set target [expr {10 ** (-$level_db / 20.0)}]
    set low 1e-6
    set high 20.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {tanh($middle) / $middle > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# limiter of the model: x / (1 + |x / limit|^sharpness)^(1 / sharpness)
proc fit::limited {current limit sharpness} {
    expr {$current / (1.0 + abs($current / $limit) ** $sharpness) ** (1.0 / $sharpness)}
}

# limit at which the limiter of the given sharpness compresses by level_db at the given current
proc fit::limit_for {compression sharpness level_db} {
    set ratio [expr {10 ** (-$level_db / 20.0)}]
    return [expr {$compression / ($ratio ** (-$sharpness) - 1.0) ** (1.0 / $sharpness)}]
}

# asymmetric limiter fitted to a DC transfer: each side of the null compresses by 1 dB where the
# transfer does, and its sharpness is the least-squares fit of the transfer, divided by its slope,
# from the null to 1.25 times that side's compression point
proc fit::limiter {inputs outputs} {
    set compression [fit::compression $inputs $outputs 1.0]
    set null [dict get $compression null]
    set slope [dict get $compression slope]
    set result [dict create null $null slope $slope]
    foreach side {low high} sign {-1 1} {
        set edge [dict get $compression $side]
        set distances {}
        set targets {}
        foreach input $inputs output $outputs {
            set distance [expr {$input - $null}]
            if {$distance * $sign > 0 && abs($distance) <= 1.25 * $edge} {
                lappend distances $distance
                lappend targets [expr {$output / $slope}]
            }
        }
        if {[llength $distances] < 4} {
            error "fit: only [llength $distances] points on the $side side to fit the limiter to"
        }

        # coarse scan, then golden section about the best point
        set best {}
        for {set step 0} {$step <= 220} {incr step} {
            set sharpness [expr {1.0 + 0.05 * $step}]
            set error [fit::LimiterError $distances $targets $edge $sharpness]
            if {$best eq "" || $error < [lindex $best 1]} {
                set best [list $sharpness $error]
            }
        }
        set centre [lindex $best 0]
        if {$centre <= 1.0 || $centre >= 12.0} {
            error "fit: the limiter's sharpness on the $side side leaves 1 to 12"
        }
        set low [expr {$centre - 0.05}]
        set high [expr {$centre + 0.05}]
        set golden [expr {(sqrt(5.0) - 1) / 2}]
        for {set step 0} {$step < 40} {incr step} {
            set left [expr {$high - $golden * ($high - $low)}]
            set right [expr {$low + $golden * ($high - $low)}]
            if {[fit::LimiterError $distances $targets $edge $left] < [fit::LimiterError $distances $targets $edge $right]} {
                set high $right
            } else {
                set low $left
            }
        }
        set sharpness [expr {($low + $high) / 2}]
        dict set result $side [dict create compression $edge sharpness $sharpness \
            limit [fit::limit_for $edge $sharpness 1.0]]
    }
    return $result
}

proc fit::LimiterError {distances targets edge sharpness} {
    set limit [fit::limit_for $edge $sharpness 1.0]
    set sum 0.0
    foreach distance $distances target $targets {
        set sum [expr {$sum + ([fit::limited $distance $limit $sharpness] - $target) ** 2}]
    }
    return $sum
}

# input noise density fitted as
#   density^2 = white^2 (1 + flicker / f + shelf / (1 + (f / corner)^2) + (f / rising)^2)
# by least squares of the relative error of density^2 at the given points; the shelf's corner is searched
# on a log scale, and the other terms are linear for a given corner
# returns white, flicker (Hz), shelf, corner (Hz) and rising (Hz)
proc fit::noise_shape {frequencies densities} {
    set frequencies [lmap value $frequencies {lindex $value 0}]
    measure::Samples $frequencies $densities
    if {[llength $frequencies] < 8} {
        error "fit: the noise shape needs at least eight points, got [llength $frequencies]"
    }
    foreach frequency $frequencies density $densities {
        if {$frequency <= 0 || $density <= 0} {
            error "fit: the noise shape needs positive frequencies and densities, got $density at $frequency Hz"
        }
    }

    # corners from a decade above the first point to a decade below the last, 20 a decade
    set first [expr {log10([lindex $frequencies 0]) + 1}]
    set last [expr {log10([lindex $frequencies end]) - 1}]
    set best {}
    for {set exponent $first} {$exponent <= $last} {set exponent [expr {$exponent + 0.05}]} {
        set trial [fit::NoiseTerms $frequencies $densities [expr {10 ** $exponent}]]
        if {$trial ne "" && ($best eq "" || [lindex $trial 1] < [lindex $best 1])} {
            set best [list $exponent [lindex $trial 1]]
        }
    }
    if {$best eq ""} {
        error "fit: no shelf corner gives a noise shape with every term positive"
    }

    # golden section about the best corner, in log frequency
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    set low [expr {[lindex $best 0] - 0.05}]
    set high [expr {[lindex $best 0] + 0.05}]
    for {set step 0} {$step < 30} {incr step} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        set left_fit [fit::NoiseTerms $frequencies $densities [expr {10 ** $left}]]
        set right_fit [fit::NoiseTerms $frequencies $densities [expr {10 ** $right}]]
        if {$right_fit eq "" || ($left_fit ne "" && [lindex $left_fit 1] < [lindex $right_fit 1])} {
            set high $right
        } else {
            set low $left
        }
    }
    set corner [expr {10 ** (($low + $high) / 2)}]
    set trial [fit::NoiseTerms $frequencies $densities $corner]
    if {$trial eq ""} {
        set corner [expr {10 ** [lindex $best 0]}]
        set trial [fit::NoiseTerms $frequencies $densities $corner]
    }
    lassign [lindex $trial 0] a b d c
    return [dict create white [expr {sqrt($b)}] flicker [expr {$a / $b}] shelf [expr {$d / $b}] \
        corner $corner rising [expr {sqrt($b / $c)}]]
}

# coefficients {a b d c} of a / f + b + d / (1 + (f / corner)^2) + c f^2 and the sum of squared relative
# errors, or nothing when a coefficient is not positive
proc fit::NoiseTerms {frequencies densities corner} {
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set vector [lrepeat 4 0.0]
    set rows {}
    foreach frequency $frequencies density $densities {
        set power [expr {double($density) * $density}]
        set row [list [expr {1.0 / ($frequency * $power)}] [expr {1.0 / $power}] \
            [expr {1.0 / ((1.0 + ($frequency / $corner) ** 2) * $power)}] \
            [expr {double($frequency) * $frequency / $power}]]
        lappend rows $row
        for {set i 0} {$i < 4} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i]}]
            for {set j 0} {$j < 4} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    set coefficients [fit::Solve $matrix $vector]
    foreach coefficient $coefficients {
        if {$coefficient <= 0} {
            return {}
        }
    }
    set sum 0.0
    foreach row $rows {
        set value 0.0
        foreach term $row coefficient $coefficients {
            set value [expr {$value + $term * $coefficient}]
        }
        set sum [expr {$sum + ($value - 1.0) ** 2}]
    }
    return [list $coefficients $sum]
}

# Gaussian elimination with partial pivoting; the columns are scaled first because they differ by
# some thirty decades
proc fit::Solve {matrix vector} {
    set size [llength $vector]
    set scales {}
    for {set j 0} {$j < $size} {incr j} {
        set scale [expr {sqrt(abs([lindex $matrix $j $j]))}]
        if {$scale == 0} {
            error "fit: singular system"
        }
        lappend scales $scale
    }
    for {set i 0} {$i < $size} {incr i} {
        lset vector $i [expr {[lindex $vector $i] / [lindex $scales $i]}]
        for {set j 0} {$j < $size} {incr j} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] / ([lindex $scales $i] * [lindex $scales $j])}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "fit: singular system"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $solution $j]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return [lmap value $solution scale $scales {expr {$value / $scale}}]
}
