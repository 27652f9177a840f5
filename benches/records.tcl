# long records on the real-number model: dac transfer, calibration over the whole range at both steps,
# the search under a drifting imbalance, and the depth profile of a chirped fringe
# usage: tclsh benches/records.tcl PARAMETER_FILE OUTPUT_FOLDER
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/records.tcl PARAMETER_FILE OUTPUT_FOLDER"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root meas]
package require neebal::meas
set bench records
source [file join $root benches bench.tcl]

require {PDK_ROOT} {iverilog vvp}
lassign $argv parameters folder
set parameters [file normalize $parameters]
set folder [file normalize $folder]
if {![file exists $parameters]} {
    fail "$parameters is missing"
}
file mkdir $folder
cd $folder

set cell_models [cell_models]
set model [file join $root model neebal_model.sv]

proc run_model {name sources arguments} {
    global cell_models
    icarus_compile $name $name [concat $sources $cell_models]
    set rows {}
    foreach line [split [icarus_run $name $arguments] \n] {
        if {$line eq "" || [string match "#*" $line] || [string match "*\$finish*" $line]} continue
        lappend rows $line
    }
    return $rows
}

proc table {path header rows} {
    write_file $path "# $header\n[join $rows \n]\n"
}

set summary {}

# dac transfer
# the sink grows with the code, so the step from code c to c + 1 is I(c) - I(c + 1)
set rows [run_model dac_tb [list $model [file join $root benches model dac_tb.sv]] [list +parameters=$parameters]]
if {[llength $rows] != 128} {
    fail "the dac record holds [llength $rows] codes, not 128"
}
set currents [lmap row $rows {lindex $row 1}]
measure::Numbers "dac currents" $currents
set lsb [expr {([lindex $currents 0] - [lindex $currents 127]) / 127.0}]
set worst_dnl 0.0
set worst_inl 0.0
set monotonic 1
for {set code 0} {$code < 128} {incr code} {
    set ideal [expr {[lindex $currents 0] - $code * $lsb}]
    set inl [expr {([lindex $currents $code] - $ideal) / $lsb}]
    set worst_inl [expr {max($worst_inl, abs($inl))}]
    if {$code < 127} {
        set step [expr {([lindex $currents $code] - [lindex $currents $code+1]) / $lsb}]
        set worst_dnl [expr {max($worst_dnl, abs($step - 1.0))}]
        if {$step <= 0} {
            set monotonic 0
        }
    }
}
table dac_transfer.dat "code current_ua current_half_ua (model, $parameters)" $rows
lappend summary "dac_code0_ua [format %.3f [lindex $currents 0]]" \
    "dac_code127_ua [format %.3f [lindex $currents 127]]" \
    "dac_lsb_ua [format %.4f $lsb]" \
    "dac_dnl_lsb [format %.3f $worst_dnl]" \
    "dac_inl_lsb [format %.3f $worst_inl]" \
    "dac_monotonic $monotonic"

# calibration from -64 to +64 uA in 1 uA steps at both steps
icarus_compile sweep_tb sweep_tb [concat [list [file join $root rtl neebal_cal.sv] $model \
    [file join $root benches model sweep_tb.sv]] $cell_models]
foreach selected {0 1} suffix {"" _low} {
    set rows {}
    foreach line [split [icarus_run sweep_tb [list +parameters=$parameters +first=-64 +last=64 +spacing=1 \
            +step=$selected]] \n] {
        if {$line ne "" && ![string match "#*" $line] && ![string match "*\$finish*" $line]} {
            lappend rows $line
        }
    }
    if {[llength $rows] != 129} {
        fail "the calibration record at step $selected holds [llength $rows] imbalances, not 129"
    }
    set misses {}
    set worst 0.0
    foreach row $rows {
        lassign $row imbalance code residual
        measure::Number residual $residual
        if {$code eq "none" || abs($residual) > 2.0} {
            lappend misses $imbalance
        }
        if {abs($imbalance) <= 60 && abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    table calibration_sweep$suffix.dat "imbalance_ua code residual_ua (model with its noise, STEP [expr {$selected ? "high" : "low"}],\
        $parameters)" $rows
    lappend summary "calibration${suffix}_imbalances [llength $rows]" \
        "calibration${suffix}_misses [llength $misses]" \
        "calibration${suffix}_missed_at_ua [expr {[llength $misses] ? [join $misses ,] : {none}}]" \
        "calibration${suffix}_worst_within_60_ua [format %.3f $worst]"
}

# search under an imbalance that ramps from CAL until DONE, at rates up to 0.4 uA/us either way, from
# -60 to +60 uA in 7.5 uA steps and finely about zero, where the first decision leaves the most time to
# drift; the tolerable drift is the largest rate below the first that leaves more than 2 uA
set starts {}
for {set index -8} {$index <= 8} {incr index} {
    lappend starts [expr {7.5 * $index}]
}
for {set index -12} {$index <= 12} {incr index} {
    if {$index != 0} {
        lappend starts [expr {0.25 * $index}]
    }
}
set starts [lsort -real $starts]
write_file starts.txt "[join $starts \n]\n"
set highest 0.4
set increment 0.05
set rates [expr {2 * int(round($highest / $increment))}]
set rows [run_model drift_tb [list [file join $root rtl neebal_cal.sv] $model [file join $root benches model drift_tb.sv]] \
    [list +parameters=$parameters +starts=starts.txt +highest=$highest +increment=$increment]]
if {[llength $rows] != $rates * [llength $starts]} {
    fail "the drift record holds [llength $rows] searches, not [expr {$rates * [llength $starts]}]"
}
set cases {}
foreach row $rows {
    lassign $row rate start code residual
    measure::Number rate $rate
    measure::Number residual $residual
    lappend cases [list $rate [expr {$code eq "none" ? 1e3 : $residual}]]
}
set tolerable [measure::tolerable $cases 2.0]

# the worst search at the tolerable rate and at the next one
set worst [dict create]
foreach row $rows {
    lassign $row rate start code residual
    foreach key [list $tolerable [expr {$tolerable + $increment}]] {
        if {abs(abs($rate) - $key) < 1e-6 && (![dict exists $worst $key] || abs($residual) > abs([lindex [dict get $worst $key] 3]))} {
            dict set worst $key $row
        }
    }
}
table drift.dat "rate_ua_per_us start_ua code residual_ua (model with its noise, STEP low, $parameters)" $rows
lappend summary "drift_tolerable_ua_per_us [format %.2f $tolerable]"
foreach key [dict keys $worst] name {at_tolerable beyond} {
    lassign [dict get $worst $key] rate start code residual
    lappend summary "drift_${name}_worst_ua [format %.3f $residual]" \
        "drift_${name}_worst_case rate=$rate,start=$start,code=$code"
}

# depth profile: a chirped fringe of 16384 samples at 2 GS/s from reflectors on bin centres, with and
# without the model's noise; a Hann window over the whole record, so a bin's noise bandwidth is 1.5 bins
set sample 0.5
set count 16384
set resolution [expr {1e3 / ($sample * $count)}]
set bin_noise_bandwidth [expr {1.5 * $resolution}]

# the strongest reflector is the largest fringe at the first depth that stays within 1 dB of compression,
# found by bisection on noiseless tones of the model at the first reflector's fringe frequency
set bins {82 819 1638 2458 4096 5734 6554}
set ratios {1 0.1 0.03 0.01 0.003 0.001 0.0003}
icarus_compile tone_tb tone_tb [list $model [file join $root benches model tone_tb.sv]]
proc fundamental {amplitude frequency} {
    global parameters
    icarus_run tone_tb [list +parameters=$parameters +output=tone.dat +frequency=$frequency +amplitude=$amplitude \
        +cycles=4 +step=0]
    set time {}
    set output {}
    foreach line [split [read_file tone.dat] \n] {
        if {$line eq ""} continue
        lassign $line t v
        lappend time $t
        lappend output $v
    }
    return [expr {[measure::amplitude $time $output $frequency [lindex $time 0] [lindex $time end]] / $amplitude}]
}
set first_frequency [expr {[lindex $bins 0] * $resolution * 1e6}]
set small [fundamental 1e-6 $first_frequency]
set low 1e-6
set high 200e-6
if {[measure::db20 [expr {[fundamental $high $first_frequency] / $small}]] > -1.0} {
    fail "a fringe of [expr {$high * 1e6}] uA is still within 1 dB of compression"
}
for {set iteration 0} {$iteration < 14} {incr iteration} {
    set middle [expr {($low + $high) / 2}]
    if {[measure::db20 [expr {[fundamental $middle $first_frequency] / $small}]] > -1.0} {
        set low $middle
    } else {
        set high $middle
    }
}
set largest $low
set reflectors {}
foreach bin $bins ratio $ratios {
    lappend reflectors "$bin [expr {$largest * $ratio}]"
}
write_file reflectors.txt "[join $reflectors \n]\n"

foreach noise {1 0} name {fringe fringe_noiseless} {
    icarus_compile $name fringe_tb [list $model [file join $root benches model fringe_tb.sv]] [list -Pfringe_tb.NOISE=$noise]
    icarus_run $name [list +parameters=$parameters +output=$name.dat +sample=$sample +samples=$count \
        +reflectors=reflectors.txt]
    set values [split [string trim [read_file $name.dat]] \n]
    if {[llength $values] != $count} {
        fail "the record $name.dat holds [llength $values] samples, not $count"
    }
    measure::Numbers $name $values
    set records($name) $values
}
set amplitudes [spectrum::amplitudes $records(fringe)]
set clean [spectrum::amplitudes $records(fringe_noiseless)]

# reflector levels from the noiseless run, on their bin centres
set peak [lindex $clean [lindex $bins 0]]
foreach bin $bins {
    dict set levels $bin [lindex $clean $bin]
    set peak [expr {max($peak, [lindex $clean $bin])}]
}

# spurs: the largest bin of the noiseless run away from the reflectors' main lobes and from DC
set spur 0.0
set spur_bin 0
for {set index 2} {$index < [llength $clean]} {incr index} {
    set near 0
    foreach bin $bins {
        if {abs($index - $bin) <= 1} {
            set near 1
        }
    }
    if {!$near && [lindex $clean $index] > $spur} {
        set spur [lindex $clean $index]
        set spur_bin $index
    }
}

# noise floor: the mean power of a bin of the noise alone, the noisy record less the noiseless one, from the
# first bin to the Nyquist frequency; its mean goes first, because the window would leak it into the first bin
set difference [lmap noisy $records(fringe) quiet $records(fringe_noiseless) {expr {$noisy - $quiet}}]
set mean [expr {[tcl::mathop::+ {*}$difference] / double($count)}]
set noise_bins [lrange [spectrum::amplitudes [lmap value $difference {expr {$value - $mean}}]] 1 end-1]
set power 0.0
foreach value $noise_bins {
    set power [expr {$power + $value * $value}]
}
set floor [expr {sqrt($power / [llength $noise_bins])}]

set rows {}
for {set index 1} {$index < [llength $amplitudes]} {incr index} {
    set noisy [measure::db20 [expr {max([lindex $amplitudes $index], 1e-30) / $peak}]]
    set quiet [measure::db20 [expr {max([lindex $clean $index], 1e-30) / $peak}]]
    lappend rows [format "%.4f %.2f %.2f" [expr {$index * $resolution}] $noisy [expr {max($quiet, -200.0)}]]
}
table depth_profile.dat "frequency_mhz magnitude_db noiseless_db, re the strongest reflector, Hann window over $count samples\
    at [expr {1.0 / $sample}] GS/s (model, $parameters)" $rows
lappend summary "depth_resolution_mhz [format %.4f $resolution]" \
    "depth_bin_noise_bandwidth_khz [format %.1f [expr {$bin_noise_bandwidth * 1e3}]]" \
    "depth_noise_generated_to_ghz [format %.0f [expr {0.5 / 0.02}]]" \
    "depth_largest_reflector_ua [format %.2f [expr {$largest * 1e6}]]" \
    "depth_dynamic_range_db [format %.1f [measure::db20 [expr {$peak / $floor}]]]" \
    "depth_largest_other_bin_db [format %.1f [measure::db20 [expr {max($spur, 1e-30) / $peak}]]]" \
    "depth_largest_other_bin_mhz [format %.3f [expr {$spur_bin * $resolution}]]"
foreach bin $bins {
    lappend summary "depth_reflector_[format %.0f [expr {$bin * $resolution}]]mhz_db\
        [format %.1f [measure::db20 [expr {[dict get $levels $bin] / $peak}]]]"
}

write_file summary.txt "# records on the model, parameters from $parameters\n[join $summary \n]\n"
puts [join $summary \n]
