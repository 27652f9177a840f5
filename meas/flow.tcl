namespace eval flow {}

# string is double accepts NaN and Inf, and only they contain an n
proc flow::IsNumber {value} {
    expr {[string is double -strict $value] && ![string match -nocase *n* $value]}
}

proc flow::Lines {path} {
    if {[catch {open $path r} channel]} {
        error "flow: cannot open $path: [string trim [lindex [split $channel :] end]]"
    }
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# the lines of one section of report_metrics, between its heading and the next rule
proc flow::Section {path heading} {
    set lines [Lines $path]
    set starts [lsearch -all -exact $lines $heading]
    if {[llength $starts] != 1} {
        error "flow: $path holds [llength $starts] sections '$heading', expected one"
    }
    set first [expr {[lindex $starts 0] + 1}]
    if {![string match ---* [lindex $lines $first]]} {
        error "flow: $path: no rule below '$heading'"
    }
    set section {}
    foreach line [lrange $lines $first+1 end] {
        if {[string match ===* $line]} {
            break
        }
        lappend section $line
    }
    return $section
}

# {corner slack} of every path that report_checks lists
proc flow::Paths {path type} {
    if {$type ni {max min}} {
        error "flow: path type must be max or min, got '$type'"
    }
    set heading "finish report_checks -path_delay $type"
    set found {}
    set current {}
    set lineNumber 0
    foreach line [Section $path $heading] {
        incr lineNumber
        if {[string match Startpoint:* $line]} {
            if {[dict size $current]} {
                lappend found [Path $path $heading $current]
            }
            set current [dict create start $lineNumber]
        } elseif {[regexp {^Path Type: (\S+)$} $line -> pathType]} {
            if {$pathType ne $type} {
                error "flow: $path: '$heading' lists a path of type $pathType"
            }
            dict set current type $pathType
        } elseif {[regexp {^Corner: (\S+)$} $line -> corner]} {
            dict set current corner $corner
        } elseif {[string match {*slack (*} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$} $line -> slack]
                    || ![IsNumber $slack]} {
                error "flow: $path: unreadable slack line '[string trim $line]' in '$heading'"
            }
            if {![dict size $current] || [dict exists $current slack]} {
                error "flow: $path: slack $slack in '$heading' belongs to no path"
            }
            dict set current slack $slack
        }
    }
    if {[dict size $current]} {
        lappend found [Path $path $heading $current]
    }
    if {![llength $found]} {
        error "flow: $path: '$heading' lists no path"
    }
    return $found
}

proc flow::Path {path heading fields} {
    foreach key {type corner slack} {
        if {![dict exists $fields $key]} {
            error "flow: $path: the path at line [dict get $fields start] of '$heading' has no $key"
        }
    }
    return [list [dict get $fields corner] [dict get $fields slack]]
}

# worst slack over every path group and corner, in the report's unit
proc flow::slack {path type} {
    set worst {}
    foreach item [Paths $path $type] {
        set slack [lindex $item 1]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

proc flow::corners {path} {
    set corners {}
    foreach line [Section $path "finish report_power"] {
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            lappend corners $corner
        }
    }
    return $corners
}

# total power of one corner in watts
proc flow::power {path corner} {
    set heading "finish report_power"
    set current {}
    set totals {}
    foreach line [Section $path $heading] {
        if {[regexp {^Corner: (\S+)$} $line -> current]} {
            continue
        }
        if {$current ne $corner || ![string match Total* $line]} {
            continue
        }
        set fields [regexp -inline -all {\S+} $line]
        set total [lindex $fields 4]
        if {[llength $fields] != 6 || ![IsNumber $total] || [lindex $fields 5] ne "100.0%"} {
            error "flow: $path: unreadable total '$line' for corner $corner"
        }
        lappend totals $total
    }
    if {[llength $totals] != 1} {
        error "flow: $path: '$heading' holds [llength $totals] totals for corner $corner, expected one"
    }
    return [lindex $totals 0]
}

# entries of the detailed router's violation report, which is empty when routing is clean
proc flow::violations {path} {
    set count 0
    set expected type
    set lineNumber 0
    foreach line [Lines $path] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        switch -regexp -- $line {
            {^violation type: \S} {set kind type}
            {^srcs:} {set kind srcs}
            {^bbox = \([^)]*\) - \([^)]*\) on Layer \S+$} {set kind bbox}
            default {
                error "flow: $path: line $lineNumber is no part of a violation: '$line'"
            }
        }
        if {$kind ne $expected} {
            error "flow: $path: line $lineNumber holds '$kind' where '$expected' was expected"
        }
        switch $kind {
            type {set expected srcs}
            srcs {set expected bbox}
            bbox {set expected type; incr count}
        }
    }
    if {$expected ne "type"} {
        error "flow: $path ends inside a violation"
    }
    return $count
}

# {early late} factors of the design-wide set_timing_derate in a written SDC
proc flow::derate {path} {
    set factors {}
    foreach line [Lines $path] {
        if {[regexp {^set_timing_derate -(early|late) (\S+)$} $line -> side factor]} {
            if {![IsNumber $factor] || [dict exists $factors $side]} {
                error "flow: $path: unreadable or repeated derate '$line'"
            }
            dict set factors $side $factor
        }
    }
    foreach side {early late} {
        if {![dict exists $factors $side]} {
            error "flow: $path sets no $side derate for the whole design"
        }
    }
    return [list [dict get $factors early] [dict get $factors late]]
}
