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
