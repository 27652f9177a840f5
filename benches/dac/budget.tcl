# range and gain budget from the mismatch samples of offset_input, dac_range and split in build/mismatch
set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file join $root build mismatch]

proc samples {bench} {
    global folder
    set logs [glob -nocomplain [file join $folder $bench spec $bench tt_sample_*/run.log]]
    if {[llength $logs] == 0} {
        puts stderr "budget: no samples of $bench under $folder"
        exit 1
    }
    set figures [dict create]
    foreach log $logs {
        set channel [open $log r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
                dict lappend figures $name $value
            }
        }
        close $channel
    }
    dict set figures samples [llength $logs]
    return $figures
}

# every sample must give the figure once
proc values {figures name} {
    set count [dict get $figures samples]
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] != $count} {
        set found [expr {[dict exists $figures $name] ? [llength [dict get $figures $name]] : 0}]
        puts stderr "budget: $name was read $found times from $count samples"
        exit 1
    }
    return [dict get $figures $name]
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

set offset [samples offset_input]
set dac [samples dac_range]
set split [samples split]
foreach {label figures name} {offset $offset offset_ua offset_low $offset offset_low_ua
                              code0 $dac code0_half_ua code127 $dac code127_half_ua
                              gain $dac gain_error_pct step $dac step_ua} {
    set values [values [subst $figures] $name]
    set ${label}_mean [mean $values]
    set ${label}_sigma [sigma $values]
    puts [format "%-16s %2d samples  mean %8.4f  sigma %.4f" $name [llength $values] [set ${label}_mean] [set ${label}_sigma]]
}

# the search ends near CODE = 124 - offset at +60 uA and near CODE = 4 - offset at -60 uA,
# with the offset of the step that the search runs in
foreach {step step_mean step_sigma} [list upper $offset_mean $offset_sigma lower $offset_low_mean $offset_low_sigma] {
    set plus_margin [expr {-$code127_mean - 60 + $step_mean}]
    set minus_margin [expr {$code0_mean - 60 - $step_mean}]
    set plus_spread [expr {3 * hypot($step_sigma, $code127_sigma)}]
    set minus_spread [expr {3 * hypot($step_sigma, $code0_sigma)}]
    puts [format "range +60 uA, %s step: margin %.2f uA, 3 sigma %.2f uA, left %.2f uA" \
        $step $plus_margin $plus_spread [expr {$plus_margin - $plus_spread}]]
    puts [format "range -60 uA, %s step: margin %.2f uA, 3 sigma %.2f uA, left %.2f uA" \
        $step $minus_margin $minus_spread [expr {$minus_margin - $minus_spread}]]
}
# the dual's channels: a split error e scales that channel's dac, so each end of its range moves by
# e times the end's own current, about 64.8 e uA; both channels' errors are pooled, one draw each
set split_values [concat [values $split split_error_a_pct] [values $split split_error_b_pct]]
set split_mean [mean $split_values]
set split_sigma [sigma $split_values]
puts [format "%-16s %2d values   mean %8.4f  sigma %.4f" split_error_pct [llength $split_values] $split_mean $split_sigma]
foreach {step step_mean step_sigma} [list upper $offset_mean $offset_sigma lower $offset_low_mean $offset_low_sigma] {
    set plus_shift [expr {-$code127_mean * $split_mean / 100}]
    set minus_shift [expr {$code0_mean * $split_mean / 100}]
    set plus_margin [expr {-$code127_mean - 60 + $step_mean + $plus_shift}]
    set minus_margin [expr {$code0_mean - 60 - $step_mean + $minus_shift}]
    set plus_split [expr {-$code127_mean * $split_sigma / 100}]
    set minus_split [expr {$code0_mean * $split_sigma / 100}]
    set plus_spread [expr {3 * sqrt($step_sigma ** 2 + $code127_sigma ** 2 + $plus_split ** 2)}]
    set minus_spread [expr {3 * sqrt($step_sigma ** 2 + $code0_sigma ** 2 + $minus_split ** 2)}]
    puts [format "dual range +60 uA, %s step: margin %.2f uA, split sigma %.2f uA, 3 sigma %.2f uA, left %.2f uA" \
        $step $plus_margin $plus_split $plus_spread [expr {$plus_margin - $plus_spread}]]
    puts [format "dual range -60 uA, %s step: margin %.2f uA, split sigma %.2f uA, 3 sigma %.2f uA, left %.2f uA" \
        $step $minus_margin $minus_split $minus_spread [expr {$minus_margin - $minus_spread}]]
}
puts [format "gain error: mean %.2f%%, 3 sigma %.2f%%, from %.2f%% to %.2f%% against 3%%" $gain_mean [expr {3 * $gain_sigma}] \
    [expr {$gain_mean - 3 * $gain_sigma}] [expr {$gain_mean + 3 * $gain_sigma}]]
