# writes the tables of doc/datasheet.md from a signoff run, the model records and the pending list
# usage: tclsh doc/datasheet.tcl RUN_FOLDER RUN_NAME RECORDS_FOLDER RECORDS_NAME DUAL_FOLDER
# DUAL_FOLDER is neebal_dual's folder of the same signoff run
if {[llength $argv] != 5} {
    puts stderr "usage: tclsh doc/datasheet.tcl RUN_FOLDER RUN_NAME RECORDS_FOLDER RECORDS_NAME DUAL_FOLDER"
    exit 2
}
lassign $argv folder run records records_run dual_folder
source [file join [file dirname [info script]] values.tcl]
set datasheet doc/datasheet.md
set corners {tt ss_hot ss_cold ff_cold ff_hot}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# a specification table of one configuration's run
proc spec_table {folder run paths} {
    global corners
    lassign [read_values $folder] order rows
    lassign [read_limits $paths] limits stretch about
    set mixed [netlist_words]
    set lines [list "Run: $run." "" \
        "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Simulated on |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $order {
        if {![dict exists $limits $row] || ![dict exists $about $row]} {
            fail "no limit or description for row $row"
        }
        lassign [dict get $limits $row] kind bound
        set values [dict get $rows $row]
        set figures [lmap entry $values {lindex $entry 0}]

        # conditions from the places the row was run
        set places {}
        set settings [dict create]
        set samples {}
        set typical {}
        foreach entry $values {
            lassign $entry value where unit netlist
            set words [split $where]
            lappend places [lindex $words 0]
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key setting]} {
                    dict lappend settings $key $setting
                }
            }
            if {[regexp {sample (\d+)} $where -> sample] && $sample ni $samples} {
                lappend samples $sample
            }
            if {[lindex $words 0] eq "tt"} {
                lappend typical $value
            }
        }
        set places [lsort -unique $places]
        set conditions [expr {[llength $places] == [llength $corners] ? "five corners" : [join $places {, }]}]
        switch -- $row {
            logic_bench - logic_reset - logic_routed - logic_routed_reset -
            logic_dual - logic_dual_reset - logic_routed_dual - logic_routed_dual_reset { set conditions "no analog corner" }
            setup_slack - hold_slack - route - setup_slack_dual - hold_slack_dual - route_dual { set conditions "the kit's slow and fast Liberty, 5% derate" }
        }
        dict for {key settings_list} $settings {
            append conditions ", $key [join [lsort -unique -real $settings_list] {, }]"
        }
        if {[llength $samples]} {
            append conditions ", [llength $samples] mismatch samples"
        }
        set typ [expr {[llength $typical] && ![llength $samples] ? [lindex $typical [worst_index $typical $kind $bound]] : ""}]
        set limit [limit_text $kind $bound]
        if {[dict exists $stretch $row]} {
            append limit " (stretch)"
        }
        set bounds [bounds_of $kind $bound]
        # a bar in a description would end its cell
        lappend lines "| [string map {| \\|} [dict get $about $row]] | $conditions | [rounded [measure::minimum $figures] $bounds] |\
            [rounded $typ $bounds] | [rounded [measure::maximum $figures] $bounds] | $unit | $limit |\
            [source_of $row $netlist $mixed] |"
    }
    return [join $lines \n]
}

# specification tables of the receiver and of neebal_dual
replace_between $datasheet "<!-- specification table: begin -->" "<!-- specification table: end -->" \
    [spec_table $folder $run {signoff/neebal.limits.toml signoff/neebal.toml}]
replace_between $datasheet "<!-- dual table: begin -->" "<!-- dual table: end -->" \
    [spec_table $dual_folder $run signoff/neebal_dual.toml]

# model parameters and the figures that the model carries, at each corner
set model [bench_figures $folder model]
set names {
    receiver_zt_dbohm "Transimpedance at 10 MHz, whole receiver, STEP low" dBohm
    model_zt_dbohm "Transimpedance at 10 MHz, model, STEP low" dBohm
    receiver_zt_low_dbohm "Transimpedance at 10 MHz, whole receiver, STEP high" dBohm
    model_zt_low_dbohm "Transimpedance at 10 MHz, model, STEP high" dBohm
    natural_frequency_mhz "Natural frequency of the two poles, STEP low" MHz
    natural_frequency_low_mhz "Natural frequency of the two poles, STEP high" MHz
    quality "Quality factor of the two poles, STEP low" ""
    quality_low "Quality factor of the two poles, STEP high" ""
    noise_white_pa "White input noise density, STEP low" pA/rtHz
    noise_white_low_pa "White input noise density, STEP high" pA/rtHz
    noise_flicker_mhz "Flicker corner of the input noise, STEP low" MHz
    noise_rising_ghz "Frequency at which the rising noise equals the white, STEP low" GHz
    noise_error_db "Output noise, model over transistors, 1 to 800 MHz, STEP low" dB
    noise_error_low_db "Output noise, model over transistors, 1 to 800 MHz, STEP high" dB
    noise_error_record_db "Output noise, model over transistors, 122 kHz to 1 GHz, STEP low" dB
    input_offset_ua "Receiver offset at the input, DAC disabled, STEP low" uA
    input_offset_low_ua "Receiver offset at the input, DAC disabled, STEP high" uA
    comparator_offset_mv "Comparator offset at the output pins" mV
    dac_fixed_ua "DAC current at CODE 0" uA
    dac_full_scale_ua "DAC current at CODE 127" uA
    compression_low_ua "Input for 1 dB compression, current out of IN, STEP low" uA
    compression_high_ua "Input for 1 dB compression, current into IN, STEP low" uA
    compression_low_out_ua "Input for 1 dB compression, current out of IN, STEP high" uA
    compression_low_in_ua "Input for 1 dB compression, current into IN, STEP high" uA
    hd2_transistor_dbc "Second harmonic of a 40 uA fringe at 10 MHz, transistors, STEP low" dBc
    hd2_model_dbc "Second harmonic of a 40 uA fringe at 10 MHz, model, STEP low" dBc
    hd3_transistor_dbc "Third harmonic of a 40 uA fringe at 10 MHz, transistors, STEP low" dBc
    hd3_model_dbc "Third harmonic of a 40 uA fringe at 10 MHz, model, STEP low" dBc
    fringe_distortion_db "Harmonics of a 5 uA fringe at 10 MHz, model, STEP low" dBc
}
set lines [list "Run: $run, model testbench." "" "| Figure | [join $corners { | }] | Unit |" \
    "|---|[string repeat ---| [llength $corners]]---|"]
foreach {name text unit} $names {
    set cells {}
    foreach corner $corners {
        if {![dict exists $model $corner $name]} {
            fail "the model testbench printed no $name at $corner"
        }
        lappend cells [rounded [dict get $model $corner $name]]
    }
    lappend lines "| $text | [join $cells { | }] | $unit |"
}
replace_between $datasheet "<!-- model figures: begin -->" "<!-- model figures: end -->" [join $lines \n]

# logic power from the flow
set flow [bench_figures $folder flow]
set power {}
dict for {corner figures} $flow {
    if {[dict exists $figures logic_power_uw]} {
        set power [dict get $figures logic_power_uw]
    }
}
if {$power eq ""} {
    fail "the flow testbench printed no logic_power_uw"
}
replace_between $datasheet "<!-- logic power: begin -->" "<!-- logic power: end -->" \
    "The search logic itself draws an estimated [rounded $power] uW from VDDL at 1 MHz, from the power report of the OpenROAD flow in the flow testbench of the same run."

# records on the model
set path [file join $records summary.txt]
if {![file exists $path]} {
    fail "$path is missing"
}
set channel [open $path r]
set summary [dict create]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+) (\S+)$} $line -> name value]} {
        dict set summary $name $value
    }
}
close $channel
set names {
    dac_lsb_ua "DAC step, average over 127 codes" uA
    dac_dnl_lsb "DAC differential nonlinearity, largest" LSB
    dac_inl_lsb "DAC integral nonlinearity against the end points, largest" LSB
    dac_monotonic "DAC monotonic (1 for yes)" ""
    calibration_imbalances "Imbalances calibrated, -64 to +64 uA in 1 uA steps, STEP low" ""
    calibration_misses "Imbalances left with more than 2 uA or with no DONE, STEP low" ""
    calibration_worst_within_60_ua "Largest residual within +-60 uA, STEP low" uA
    calibration_low_imbalances "Imbalances calibrated, -64 to +64 uA in 1 uA steps, STEP high" ""
    calibration_low_misses "Imbalances left with more than 2 uA or with no DONE, STEP high" ""
    calibration_low_worst_within_60_ua "Largest residual within +-60 uA, STEP high" uA
    drift_tolerable_ua_per_us "Tolerable drift of the imbalance from CAL to DONE, STEP low" uA/us
    drift_at_tolerable_worst_ua "Largest residual at that drift" uA
    drift_beyond_worst_ua "Largest residual at the next rate of the record" uA
    depth_resolution_mhz "Depth profile bin width" MHz
    depth_bin_noise_bandwidth_khz "Noise bandwidth of a bin, Hann window over the record" kHz
    depth_largest_reflector_ua "Largest fringe within 1 dB of compression, 10 MHz, STEP low" uA
    depth_dynamic_range_db "Depth profile dynamic range, that fringe over the mean noise power of a bin" dB
    depth_largest_other_bin_db "Largest spur of the noiseless record, re the strongest reflector" dB
    depth_largest_other_bin_mhz "Frequency of that spur" MHz
}
set lines [list "Run: $records_run." "" "| Record | Value | Unit |" "|---|---|---|"]
foreach {name text unit} $names {
    if {![dict exists $summary $name]} {
        fail "$path holds no $name"
    }
    lappend lines "| $text | [rounded [dict get $summary $name]] | $unit |"
}
replace_between $datasheet "<!-- records: begin -->" "<!-- records: end -->" [join $lines \n]

# open items, as the pending list holds them
set channel [open signoff/pending r]
set lines {}
foreach line [split [read $channel] \n] {
    if {[regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
        lappend lines "| `$key` | $reason |"
    }
}
close $channel
if {[llength $lines]} {
    set lines [linsert $lines 0 "| Item | Reason |" "|---|---|"]
} else {
    set lines [list "Nothing is open."]
}
replace_between $datasheet "<!-- open items: begin -->" "<!-- open items: end -->" [join $lines \n]
