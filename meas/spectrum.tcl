namespace eval spectrum {
    variable pi [expr {acos(-1.0)}]
}

# one-sided amplitude spectrum of equally spaced samples through a Hann window,
# scaled so that a sine on a bin centre reads its own amplitude
proc spectrum::amplitudes {values} {
    lassign [spectrum::Transform $values] real imaginary
    set count [llength $values]

    # the Hann window's coherent gain is one half
    set amplitudes {}
    for {set index 0} {$index <= $count / 2} {incr index} {
        set scale [expr {$index == 0 || $index == $count / 2 ? 2.0 : 4.0}]
        lappend amplitudes [expr {$scale * hypot([lindex $real $index], [lindex $imaginary $index]) / $count}]
    }
    return $amplitudes
}

# one-sided power density of equally spaced samples through a Hann window, in units^2/Hz for bins 0 to
# N/2, scaled by the window's power so that the sum of density times bin width is the mean square
proc spectrum::densities {values interval} {
    measure::Number interval $interval
    if {$interval <= 0} {
        error "spectrum: the sample interval must be positive, got $interval"
    }
    lassign [spectrum::Transform $values] real imaginary
    set count [llength $values]
    set densities {}
    for {set index 0} {$index <= $count / 2} {incr index} {
        set scale [expr {$index == 0 || $index == $count / 2 ? 1.0 : 2.0}]
        lappend densities [expr {$scale * ([lindex $real $index] ** 2 + [lindex $imaginary $index] ** 2) *
                                 $interval / (0.375 * $count)}]
    }
    return $densities
}

# power in the bins whose centres lie from F0 to F1, of densities with the given bin width
proc spectrum::band_power {densities resolution f0 f1} {
    measure::Numbers densities $densities
    measure::Number resolution $resolution
    if {$resolution <= 0 || $f1 <= $f0} {
        error "spectrum: no band from $f0 to $f1 at a resolution of $resolution"
    }
    set last [expr {([llength $densities] - 1) * $resolution}]
    if {$f0 < 0 || $f1 > $last * (1 + 1e-9)} {
        error "spectrum: the band \[$f0,$f1\] leaves the spectrum \[0,$last\]"
    }
    set total 0.0
    set bins 0
    set index 0
    foreach density $densities {
        set frequency [expr {$index * $resolution}]
        if {$frequency >= $f0 * (1 - 1e-9) && $frequency <= $f1 * (1 + 1e-9)} {
            set total [expr {$total + $density * $resolution}]
            incr bins
        }
        incr index
    }
    if {!$bins} {
        error "spectrum: no bin lies from $f0 to $f1"
    }
    return $total
}

# Hann-windowed radix-2 transform: {real imaginary}
proc spectrum::Transform {values} {
    variable pi
    measure::Numbers samples $values
    set count [llength $values]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "spectrum: the sample count must be a power of two of at least 4, got $count"
    }

    # window
    set real {}
    set index 0
    foreach value $values {
        lappend real [expr {$value * 0.5 * (1 - cos(2 * $pi * $index / $count))}]
        incr index
    }
    set imaginary [lrepeat $count 0.0]

    # bit-reversed order
    set bits [expr {int(round(log($count) / log(2)))}]
    set reordered_real [lrepeat $count 0.0]
    set reordered_imaginary [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset reordered_real $reversed [lindex $real $index]
    }
    set real $reordered_real
    set imaginary $reordered_imaginary

    # radix-2 butterflies
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set angle [expr {-2 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $real $other]
                set xi [lindex $imaginary $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $start]
                set ui [lindex $imaginary $start]
                lset real $start [expr {$ur + $tr}]
                lset imaginary $start [expr {$ui + $ti}]
                lset real $other [expr {$ur - $tr}]
                lset imaginary $other [expr {$ui - $ti}]
            }
        }
    }

    return [list $real $imaginary]
}
