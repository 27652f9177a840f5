namespace eval measure {
    # window edges may overshoot the data by this fraction of its span,
    # because a requested stop time and the last time step can differ in
    # the last digit
    variable slack 1e-9
    variable pi [expr {acos(-1.0)}]
}

# argument checks
# string is double accepts NaN and Inf, and only they contain an n
proc measure::IsNumber {value} {
    expr {[string is double -strict $value] && ![string match -nocase *n* $value]}
}

proc measure::Numbers {what values} {
    set index 0
    foreach value $values {
        if {![IsNumber $value]} {
            error "measure: $what holds a non-numeric value '$value' at index $index"
        }
        incr index
    }
}

proc measure::Number {what value} {
    if {![IsNumber $value]} {
        error "measure: $what is not a number: '$value'"
    }
}

proc measure::Samples {x y} {
    Numbers abscissa $x
    Numbers ordinate $y
    if {[llength $x] != [llength $y]} {
        error "measure: abscissa and ordinate differ in length\
            ([llength $x] and [llength $y])"
    }
    if {[llength $x] < 2} {
        error "measure: at least two samples are needed, got [llength $x]"
    }
    set previous [lindex $x 0]
    set index 0
    foreach value $x {
        if {$value < $previous} {
            error "measure: abscissa decreases at index $index ($previous to $value)"
        }
        set previous $value
        incr index
    }
}

# clamp a window edge that overshoots the samples by rounding only
proc measure::Window {x t0 t1} {
    variable slack
    Number "window start" $t0
    Number "window end" $t1
    if {$t1 <= $t0} {
        error "measure: empty window \[$t0,$t1\]"
    }
    set first [lindex $x 0]
    set last [lindex $x end]
    if {$t1 <= $first || $t0 >= $last} {
        error "measure: no samples in \[$t0,$t1\]"
    }
    set margin [expr {$slack * ($last - $first)}]
    if {$t0 < $first - $margin || $t1 > $last + $margin} {
        error "measure: window \[$t0,$t1\] reaches outside the samples\
            \[$first,$last\]"
    }
    return [list [expr {max($t0, $first)}] [expr {min($t1, $last)}]]
}

proc measure::Interpolate {x y index at} {
    set x0 [lindex $x $index]
    set x1 [lindex $x $index+1]
    set y0 [lindex $y $index]
    if {$x1 == $x0} {
        return [expr {double($y0)}]
    }
    set y1 [lindex $y $index+1]
    return [expr {$y0 + ($y1 - $y0) * ($at - $x0) / double($x1 - $x0)}]
}

proc measure::mean {t y t0 t1} {
    Samples $t $y
    lassign [Window $t $t0 $t1] t0 t1

    set area 0.0
    set last [expr {[llength $t] - 2}]
    for {set index 0} {$index <= $last} {incr index} {
        set low [expr {max([lindex $t $index], $t0)}]
        set high [expr {min([lindex $t $index+1], $t1)}]
        if {$high > $low} {
            set yLow [Interpolate $t $y $index $low]
            set yHigh [Interpolate $t $y $index $high]
            set area [expr {$area + 0.5 * ($high - $low) * ($yLow + $yHigh)}]
        }
        if {[lindex $t $index+1] >= $t1} {
            break
        }
    }
    return [expr {$area / ($t1 - $t0)}]
}

proc measure::amplitude {t y frequency t0 t1} {
    variable pi
    Samples $t $y
    Number frequency $frequency
    if {$frequency <= 0} {
        error "measure: frequency must be positive, got $frequency"
    }
    lassign [Window $t $t0 $t1] t0 t1

    # whole periods only, so the offset and the other harmonics drop out
    set periods [expr {int(floor(($t1 - $t0) * $frequency + 1e-6))}]
    if {$periods < 1} {
        error "measure: window \[$t0,$t1\] is shorter than one period\
            at $frequency Hz"
    }
    set span [expr {$periods / double($frequency)}]

    # uniform grid at least as fine as the samples
    set inside 0
    foreach time $t {
        if {$time >= $t0 && $time <= $t0 + $span} {
            incr inside
        }
    }
    set perPeriod [expr {min(4096, max(64, ($inside + $periods - 1) / $periods))}]
    set count [expr {$periods * $perPeriod}]
    set step [expr {$span / $count}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $perPeriod} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $perPeriod)}]
        lappend sines [expr {sin(2.0 * $pi * $k / $perPeriod)}]
    }

    # resample and correlate in one pass
    set real 0.0
    set imaginary 0.0
    set index 0
    set last [expr {[llength $t] - 2}]
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$t0 + $k * $step}]
        while {$index < $last && [lindex $t $index+1] < $time} {
            incr index
        }
        set value [Interpolate $t $y $index $time]
        set phase [expr {$k % $perPeriod}]
        set real [expr {$real + $value * [lindex $cosines $phase]}]
        set imaginary [expr {$imaginary + $value * [lindex $sines $phase]}]
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

proc measure::worst {values direction} {
    if {$direction ni {max min}} {
        error "measure: direction must be max or min, not '$direction'"
    }
    if {![llength $values]} {
        error "measure: no values to pick from"
    }
    Numbers values $values

    set best 0
    set bestValue [lindex $values 0]
    set index 0
    foreach value $values {
        if {($direction eq "max" && $value > $bestValue)
                || ($direction eq "min" && $value < $bestValue)} {
            set best $index
            set bestValue $value
        }
        incr index
    }
    return [list $best $bestValue]
}

proc measure::maximum {values} {
    lindex [worst $values max] 1
}

proc measure::minimum {values} {
    lindex [worst $values min] 1
}

proc measure::value_at {x y at} {
    variable slack
    Samples $x $y
    Number position $at
    set first [lindex $x 0]
    set last [lindex $x end]
    set margin [expr {$slack * ($last - $first)}]
    if {$at < $first - $margin || $at > $last + $margin} {
        error "measure: $at is outside the samples \[$first,$last\]"
    }
    set at [expr {min(max($at, $first), $last)}]

    set final [expr {[llength $x] - 2}]
    for {set index 0} {$index < $final} {incr index} {
        if {[lindex $x $index+1] >= $at} {
            break
        }
    }
    return [Interpolate $x $y $index $at]
}

# an AC scale comes as {re im} pairs, and only its real part means anything
proc measure::magnitude_at {frequencies response at} {
    variable slack
    set frequencies [lmap value $frequencies {lindex $value 0}]
    set magnitudes {}
    set index 0
    foreach value $response {
        lassign [concat $value 0.0] re im
        if {[llength $value] > 2 || ![IsNumber $re] || ![IsNumber $im]} {
            error "measure: response holds '$value' at index $index,\
                which is neither a number nor an {re im} pair"
        }
        lappend magnitudes [expr {hypot($re, $im)}]
        incr index
    }
    Samples $frequencies $magnitudes
    Number frequency $at
    if {[lindex $frequencies 0] <= 0 || $at <= 0} {
        error "measure: frequencies must be positive for a log scale"
    }

    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$at < $first * (1 - $slack) || $at > $last * (1 + $slack)} {
        error "measure: $at Hz is outside the sweep \[$first,$last\]"
    }
    set at [expr {min(max($at, $first), $last)}]

    set final [expr {[llength $frequencies] - 2}]
    for {set index 0} {$index < $final} {incr index} {
        if {[lindex $frequencies $index+1] >= $at} {
            break
        }
    }
    set f0 [lindex $frequencies $index]
    set f1 [lindex $frequencies $index+1]
    set m0 [lindex $magnitudes $index]
    set m1 [lindex $magnitudes $index+1]
    if {$f1 == $f0} {
        return [expr {double($m0)}]
    }
    return [expr {$m0 + ($m1 - $m0) * log($at / $f0) / log($f1 / $f0)}]
}

proc measure::db20 {value} {
    Number "db20 argument" $value
    if {$value <= 0} {
        error "measure: db20 of non-positive value $value"
    }
    return [expr {20.0 * log10($value)}]
}

proc measure::crossing {x y level {edge either}} {
    if {$edge ni {rising falling either}} {
        error "measure: edge must be rising, falling or either, not '$edge'"
    }
    Samples $x $y
    Number level $level

    set final [expr {[llength $x] - 2}]
    for {set index 0} {$index <= $final} {incr index} {
        set y0 [lindex $y $index]
        set y1 [lindex $y $index+1]
        set rising [expr {$y0 < $level && $y1 >= $level}]
        set falling [expr {$y0 > $level && $y1 <= $level}]
        if {($rising && $edge ne "falling") || ($falling && $edge ne "rising")} {
            set x0 [lindex $x $index]
            set x1 [lindex $x $index+1]
            return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / double($y1 - $y0)}]
        }
    }
    if {$edge eq "either"} {
        error "measure: no crossing of $level"
    }
    error "measure: no $edge crossing of $level"
}

# integral of density^2 from F0 to F1, for a density given at increasing frequencies and taken as a
# power law between neighbouring points, which a log-spaced .noise sweep follows closely
proc measure::band_power {frequencies densities f0 f1} {
    variable slack
    set frequencies [lmap value $frequencies {lindex $value 0}]
    Samples $frequencies $densities
    Number "band start" $f0
    Number "band end" $f1
    if {$f1 <= $f0} {
        error "measure: empty band \[$f0,$f1\]"
    }
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$first <= 0 || $f0 < $first * (1 - $slack) || $f1 > $last * (1 + $slack)} {
        error "measure: the band \[$f0,$f1\] is outside the sweep \[$first,$last\]"
    }
    set total 0.0
    set final [expr {[llength $frequencies] - 2}]
    for {set index 0} {$index <= $final} {incr index} {
        set fa [lindex $frequencies $index]
        set fb [lindex $frequencies $index+1]
        set low [expr {max($fa, $f0)}]
        set high [expr {min($fb, $f1)}]
        if {$high <= $low} continue
        set pa [expr {double([lindex $densities $index]) ** 2}]
        set pb [expr {double([lindex $densities $index+1]) ** 2}]
        if {$pa <= 0 || $pb <= 0} {
            error "measure: a density is not positive near $fa Hz"
        }
        set exponent [expr {log($pb / $pa) / log($fb / $fa)}]
        if {abs($exponent + 1) < 1e-9} {
            set total [expr {$total + $pa * $fa * log($high / $low)}]
        } else {
            set scale [expr {$pa / $fa ** $exponent / ($exponent + 1)}]
            set total [expr {$total + $scale * ($high ** ($exponent + 1) - $low ** ($exponent + 1))}]
        }
    }
    return $total
}

# largest magnitude of a rate below which every case stays within a limit: CASES is a list of
# {rate figure}, and the answer is the largest |rate| smaller than that of the first case, in order of
# |rate|, whose |figure| exceeds LIMIT, or the largest |rate| when none does
proc measure::tolerable {cases limit} {
    Number limit $limit
    if {![llength $cases]} {
        error "measure: no cases to judge"
    }
    set rates {}
    foreach case $cases {
        if {[llength $case] != 2} {
            error "measure: a case must be {rate figure}, got '$case'"
        }
        lassign $case rate figure
        Number rate $rate
        Number figure $figure
        lappend rates [list [expr {abs($rate)}] [expr {abs($figure)}]]
    }
    set rates [lsort -real -index 0 $rates]
    set failing {}
    foreach pair $rates {
        if {[lindex $pair 1] > $limit} {
            set failing [lindex $pair 0]
            break
        }
    }
    if {$failing eq ""} {
        return [lindex $rates end 0]
    }
    set passing {}
    foreach pair $rates {
        if {[lindex $pair 0] < $failing} {
            set passing [lindex $pair 0]
        }
    }
    if {$passing eq ""} {
        error "measure: the smallest rate $failing already exceeds $limit"
    }
    return $passing
}
