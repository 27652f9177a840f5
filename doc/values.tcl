# values of a signoff run and the names in the project's TOML files, for the document generators
package require csv
lappend auto_path [file join [file dirname [info script]] .. meas]
package require neebal::meas

# rows of values.csv: a dict from row to a list of {value where unit netlist}, and the rows in order
proc read_values {folder} {
    set path [file join $folder spec values.csv]
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set header [csv::split [gets $channel]]
    if {$header ne {row where value unit netlist}} {
        close $channel
        error "unexpected columns in values.csv: $header"
    }
    set order {}
    set rows [dict create]
    while {[gets $channel line] >= 0} {
        if {$line eq ""} continue
        lassign [csv::split $line] row where value unit netlist
        if {![dict exists $rows $row]} {
            lappend order $row
        }
        dict lappend rows $row [list $value $where $unit $netlist]
    }
    close $channel
    return [list $order $rows]
}

# a TOML file read as plain lines, each paired with the name of the table above it
proc named_lines {path} {
    set channel [open $path r]
    set pairs {}
    set current ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^name = "(\w+)"} $line -> current]} continue
        if {$current ne ""} {
            lappend pairs $current $line
        }
    }
    close $channel
    return $pairs
}

# limits, stretch flags and descriptions from the locked file and the project's own rows
proc read_limits {paths} {
    set limits [dict create]
    set stretch [dict create]
    set about [dict create]
    set pairs {}
    foreach path $paths {
        lappend pairs {*}[named_lines $path]
    }
    foreach {name line} $pairs {
        if {[regexp {^(min|max) = (\S+)} $line -> kind bound]} {
            if {[dict exists $limits $name]} {
                lassign [dict get $limits $name] other first
                set bounds [expr {$other eq "min" ? [list $first $bound] : [list $bound $first]}]
                dict set limits $name [list range $bounds]
            } else {
                dict set limits $name [list $kind $bound]
            }
        }
        if {$line eq "stretch = true"} {
            dict set stretch $name 1
        }
        if {[regexp {^about = "(.*)"$} $line -> text]} {
            dict set about $name $text
        }
    }
    return [list $limits $stretch $about]
}

# the limit in words, and the index of the worst figure; a row with both bounds is worst nearest either
proc limit_text {kind bound} {
    switch -- $kind {
        min { return "at least $bound" }
        max { return "at most $bound" }
        range { return "[lindex $bound 0] to [lindex $bound 1]" }
    }
}

proc worst_index {figures kind bound} {
    if {$kind ne "range"} {
        return [lindex [measure::worst $figures $kind] 0]
    }
    lassign $bound low high
    return [lindex [measure::worst [lmap value $figures {expr {min($value - $low, $high - $value)}}] min] 0]
}

# a figure to three significant figures, as a datasheet prints it
# a figure near a bound keeps one significant figure of its margin, so that 1.4966 against 1.5 is not shown
# as 1.50; the integer digits are never rounded away, and no digit is added beyond those that the run printed
proc rounded {value {bounds {}}} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {$value == 0} {
        return 0
    }
    set decimals [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    foreach bound $bounds {
        set margin [expr {abs($value - $bound)}]
        if {$margin > 0} {
            set decimals [expr {max($decimals, -int(floor(log10($margin))))}]
        }
    }
    if {[regexp {^[-+]?\d*\.?(\d*)$} $value -> fraction]} {
        set decimals [expr {min($decimals, [string length $fraction])}]
    }
    return [format %.*f $decimals $value]
}

# the bounds of a row's limit, as a list
proc bounds_of {kind bound} {
    return [expr {$kind eq "range" ? $bound : [list $bound]}]
}

# signoff calls a row "schematic" whenever any block in it is, so the drawn cells are named here
proc netlist_words {} {
    set drawn {}
    foreach {name line} [named_lines benches/receiver.toml] {
        if {[regexp {^layout = "} $line]} {
            lappend drawn $name
        }
    }
    return [expr {[llength $drawn] ? "extracted [join $drawn {, }], schematic elsewhere" : "schematic"}]
}

# replace the text between two marker lines of a file
proc replace_between {path begin end text} {
    set channel [open $path r]
    set content [read $channel]
    close $channel
    set start [string first "$begin\n" $content]
    set stop [string first $end $content]
    if {$start < 0 || $stop < $start} {
        error "$path has no markers $begin and $end"
    }
    set content "[string range $content 0 [expr {$start + [string length $begin]}]]$text\n[string range $content $stop end]"
    set channel [open $path w]
    puts -nonewline $channel $content
    close $channel
}

# what a row's figure was simulated on
proc source_of {row netlist mixed} {
    switch -- $row {
        logic_bench { return "search RTL around the model, Icarus" }
        logic_reset { return "RTL and synthesised netlist, Icarus" }
        logic_routed - logic_routed_reset - logic_routed_dual - logic_routed_dual_reset { return "routed netlist, Icarus" }
        setup_slack - hold_slack - route - setup_slack_dual - hold_slack_dual - route_dual { return "routed logic, OpenROAD" }
        logic_dual { return "both searches' RTL and synthesised netlist around two models and two ideal plants, Icarus" }
        logic_dual_reset { return "RTL and synthesised netlist, Icarus" }
        split_error { return "split and two bias blocks, schematic" }
        model - model_low { return "model against transistors, $mixed" }
        compression_low { return "chain of the core and output stage, $mixed" }
    }
    return [string map [list schematic $mixed] $netlist]
}

# figures that a command testbench printed, from the logs of a run: a dict from corner to name to value
proc bench_figures {folder bench} {
    set figures [dict create]
    foreach log [lsort [glob -nocomplain [file join $folder spec $bench * command.log]]] {
        set corner [file tail [file dirname $log]]
        set channel [open $log r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [measure::IsNumber $value]} {
                dict set figures $corner $name $value
            }
        }
        close $channel
    }
    if {![dict size $figures]} {
        error "no figures of the $bench testbench under $folder"
    }
    return $figures
}
