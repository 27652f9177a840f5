# long records on the real-number model: dac transfer, calibration over the whole range, depth profile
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

# calibration from -64 to +64 uA in 1 uA steps
set rows [run_model sweep_tb [list [file join $root rtl neebal_cal.sv] $model [file join $root benches model sweep_tb.sv]] \
    [list +parameters=$parameters +first=-64 +last=64 +step=1]]
if {[llength $rows] != 129} {
    fail "the calibration record holds [llength $rows] imbalances, not 129"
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
table calibration_sweep.dat "imbalance_ua code residual_ua (model with its noise, $parameters)" $rows
lappend summary "calibration_imbalances [llength $rows]" \
    "calibration_misses [llength $misses]" \
    "calibration_missed_at_ua [expr {[llength $misses] ? [join $misses ,] : {none}}]" \
    "calibration_worst_within_60_ua [format %.3f $worst]"

# depth profile: 16384 samples at 2 GS/s
set sample 0.5
set count 16384
run_model fringe_tb [list $model [file join $root benches model fringe_tb.sv]] \
    [list +parameters=$parameters +output=fringe.dat +sample=$sample +samples=$count]
set values [split [string trim [read_file fringe.dat]] \n]
if {[llength $values] != $count} {
    fail "the fringe record holds [llength $values] samples, not $count"
}
set amplitudes [spectrum::amplitudes $values]
set resolution [expr {1e3 / ($sample * $count)}]
set reflectors {10 100 200 300 500 700 800}
set peak 0.0
foreach frequency $reflectors {
    set bin [expr {int(round($frequency / $resolution))}]
    set top 0.0
    for {set index [expr {$bin - 2}]} {$index <= $bin + 2} {incr index} {
        set top [expr {max($top, [lindex $amplitudes $index])}]
    }
    dict set peaks $frequency $top
    set peak [expr {max($peak, $top)}]
}

# noise floor: the median bin from 5 MHz to the Nyquist frequency, away from every reflector
# and from the strongest one's harmonics
set floor_bins {}
set spur 0.0
set excluded [concat $reflectors 20 30 40 50]
for {set index 0} {$index < [llength $amplitudes]} {incr index} {
    set frequency [expr {$index * $resolution}]
    if {$frequency < 5} continue
    set near 0
    foreach center $excluded {
        if {abs($frequency - $center) < 8 * $resolution} {
            set near 1
        }
    }
    if {$near} continue
    lappend floor_bins [lindex $amplitudes $index]
    set spur [expr {max($spur, [lindex $amplitudes $index])}]
}
set sorted [lsort -real $floor_bins]
set floor [lindex $sorted [expr {[llength $sorted] / 2}]]
set rows {}
for {set index 1} {$index < [llength $amplitudes]} {incr index} {
    set level [expr {max([lindex $amplitudes $index], 1e-30)}]
    lappend rows [format "%.4f %.2f" [expr {$index * $resolution}] [measure::db20 [expr {$level / $peak}]]]
}
table depth_profile.dat "frequency_mhz magnitude_db, re the strongest reflector (model with its noise, $parameters)" $rows
lappend summary "depth_resolution_mhz [format %.4f $resolution]" \
    "depth_dynamic_range_db [format %.1f [measure::db20 [expr {$peak / $floor}]]]" \
    "depth_largest_other_bin_db [format %.1f [measure::db20 [expr {$spur / $peak}]]]"
foreach frequency $reflectors {
    lappend summary "depth_reflector_${frequency}mhz_db [format %.1f [measure::db20 [expr {[dict get $peaks $frequency] / $peak}]]]"
}

write_file summary.txt "# records on the model, parameters from $parameters\n[join $summary \n]\n"
puts [join $summary \n]
