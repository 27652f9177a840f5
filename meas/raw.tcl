namespace eval raw {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc raw::read {path} {
    if {[catch {open $path rb} channel]} {
        error "raw: cannot open $path: [string trim [lindex [split $channel :] end]]"
    }
    set failed [catch {::read $channel} bytes]
    close $channel
    if {$failed} {
        error "raw: cannot read $path: [string trim [lindex [split $bytes :] end]]"
    }

    set cursor [dict create path $path bytes $bytes position 0 line 1]
    set plots {}
    while {[NextLine cursor text]} {
        if {[string trim $text] eq ""} {
            continue
        }
        lappend plots [Plot cursor $text]
    }
    if {![llength $plots]} {
        error "raw: $path: no plot found"
    }
    return $plots
}

proc raw::plot {plots pattern} {
    set found {}
    foreach plot $plots {
        set name [dict get $plot plotname]
        if {[string match -nocase $pattern $name]} {
            return $plot
        }
        lappend found $name
    }
    error "raw: no plot matches '$pattern' (plots: [join $found {, }])"
}

proc raw::vector {plot name} {
    foreach candidate [dict get $plot names] {
        if {[string equal -nocase $candidate $name]} {
            return [dict get $plot data $candidate]
        }
    }
    error "raw: no vector '$name' in plot '[dict get $plot plotname]'\
        (vectors: [join [dict get $plot names] {, }])"
}

proc raw::real {values} {
    lmap value $values {lindex $value 0}
}

# line reader over the whole file
proc raw::NextLine {cursorName textName} {
    upvar 1 $cursorName cursor $textName text
    set bytes [dict get $cursor bytes]
    set position [dict get $cursor position]
    if {$position >= [string length $bytes]} {
        return 0
    }
    set end [string first \n $bytes $position]
    if {$end < 0} {
        set end [string length $bytes]
    }
    set text [string trimright [string range $bytes $position [expr {$end - 1}]] \r]
    set text [encoding convertfrom utf-8 $text]
    dict set cursor position [expr {$end + 1}]
    dict set cursor line [expr {[dict get $cursor line] + 1}]
    return 1
}

# keep binary junk out of error messages
proc raw::Quote {text} {
    set text [regsub -all {[^[:print:]]} $text ?]
    if {[string length $text] > 40} {
        set text [string range $text 0 36]...
    }
    return '$text'
}

proc raw::Fail {cursor message {lineNumber {}}} {
    if {$lineNumber eq ""} {
        set lineNumber [expr {[dict get $cursor line] - 1}]
    }
    error "raw: [dict get $cursor path]: line $lineNumber: $message"
}

proc raw::Plot {cursorName text} {
    upvar 1 $cursorName cursor
    set path [dict get $cursor path]
    set header [dict create]

    # header lines up to Variables:, each kept with its line number
    while {1} {
        set line [expr {[dict get $cursor line] - 1}]
        if {![regexp {^([A-Za-z. ]+):\s*(.*?)\s*$} $text -> key value]} {
            if {[regexp {^\s*[0-9]+\s} $text]} {
                Fail $cursor "more points than the 'No. Points' header gives"
            }
            Fail $cursor "unparsed line [Quote $text]"
        }
        switch -nocase -- $key {
            Title - Plotname - Flags - {No. Variables} - {No. Points} {
                dict set header [string tolower $key] [list $value $line]
            }
            Date - Command - Option - Dimensions {}
            Variables {break}
            default {
                error "raw: $path: expected 'Variables:' header at line $line,\
                    found [Quote $text]"
            }
        }
        if {![NextLine cursor text]} {
            error "raw: $path: expected 'Variables:' header at line\
                [dict get $cursor line]"
        }
    }
    foreach key {title plotname flags {no. variables} {no. points}} {
        if {![dict exists $header $key]} {
            dict set header $key [list "" $line]
        }
    }

    # header values
    lassign [dict get $header plotname] plotname line
    if {$plotname eq ""} {
        Fail $cursor "no 'Plotname:' before 'Variables:'" $line
    }
    lassign [dict get $header {no. variables}] variables line
    if {![string is digit -strict $variables] || [scan $variables %d] < 1} {
        Fail $cursor "bad or missing 'No. Variables:' header" $line
    }
    lassign [dict get $header {no. points}] points line
    if {![string is digit -strict $points]} {
        Fail $cursor "bad or missing 'No. Points:' header" $line
    }
    set variables [scan $variables %d]
    set points [scan $points %d]
    lassign [dict get $header flags] flags line
    set complex ""
    foreach flag [regexp -all -inline {\S+} $flags] {
        switch -nocase -- $flag {
            real {set complex 0}
            complex {set complex 1}
            padded - unpadded {}
            default {Fail $cursor "unknown flag '$flag'" $line}
        }
    }
    if {$complex eq ""} {
        Fail $cursor "no 'real' or 'complex' flag" $line
    }

    # variable list, one a line after Variables:
    set names {}
    for {set index 0} {$index < $variables} {incr index} {
        if {![NextLine cursor text]} {
            error "raw: $path: ends in the variable list, after $index of\
                $variables variables"
        }
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
            Fail $cursor "expected variable $index, found [Quote $text]"
        }
        lappend names [lindex $fields 1]
    }

    if {![NextLine cursor text]} {
        error "raw: $path: ends before the 'Values:' or 'Binary:' line"
    }
    switch -- [string trim $text] {
        Values: {set columns [Ascii cursor $variables $points $complex]}
        Binary: {set columns [Binary cursor $variables $points $complex]}
        default {Fail $cursor "expected 'Values:' or 'Binary:', found [Quote $text]"}
    }

    set data [dict create]
    foreach name $names column $columns {
        if {![dict exists $data $name]} {
            dict set data $name $column
        }
    }
    return [dict create title [lindex [dict get $header title] 0] \
        plotname $plotname complex $complex \
        names $names data $data]
}

proc raw::Value {cursor text complex} {
    variable number
    if {$complex} {
        set parts [split $text ,]
        if {[llength $parts] != 2} {
            Fail $cursor "expected a complex value 're,im', found [Quote $text]"
        }
    } else {
        set parts [list $text]
    }
    foreach part $parts {
        if {![regexp $number $part]} {
            Fail $cursor "non-numeric value [Quote $text]"
        }
    }
    if {$complex} {
        return [lmap part $parts {scan $part %g}]
    }
    return [scan $text %g]
}

proc raw::Ascii {cursorName variables points complex} {
    upvar 1 $cursorName cursor
    set path [dict get $cursor path]
    set columns [lrepeat $variables {}]

    for {set point 0} {$point < $points} {incr point} {
        set text ""
        while {[string trim $text] eq ""} {
            if {![NextLine cursor text]} {
                error "raw: $path: ends after $point of $points points"
            }
        }
        if {![regexp {^\s*([0-9]+)\s+(\S+)\s*$} $text -> index first]} {
            # the next plot's header starts early
            if {[regexp {^[A-Za-z. ]+:} $text]} {
                error "raw: $path: ends after $point of $points points"
            }
            Fail $cursor "expected point $point, found [Quote $text]"
        }
        if {[scan $index %d] != $point} {
            Fail $cursor "expected point $point, found point $index"
        }
        lset columns 0 end+1 [Value $cursor $first $complex]

        for {set index 1} {$index < $variables} {incr index} {
            if {![NextLine cursor text]} {
                error "raw: $path: ends after $point of $points points"
            }
            if {![regexp {^\s+(\S+)\s*$} $text -> field]} {
                Fail $cursor "point $point holds $index of $variables values"
            }
            lset columns $index end+1 [Value $cursor $field $complex]
        }
    }
    return $columns
}

proc raw::Binary {cursorName variables points complex} {
    upvar 1 $cursorName cursor
    set path [dict get $cursor path]
    set bytes [dict get $cursor bytes]
    set start [dict get $cursor position]
    set width [expr {$complex ? 2 : 1}]
    set pointSize [expr {8 * $width * $variables}]
    set available [expr {[string length $bytes] - $start}]

    if {$available < $points * $pointSize} {
        error "raw: $path: ends after [expr {$available / $pointSize}] of\
            $points points"
    }
    set count [expr {$points * $width * $variables}]
    set stop [expr {$start + $points * $pointSize}]
    binary scan $bytes @${start}q$count values

    # count the block's newlines, so later line numbers match the file
    set newlines 0
    for {set at [string first \n $bytes $start]} {$at >= 0 && $at < $stop} \
            {set at [string first \n $bytes [expr {$at + 1}]]} {
        incr newlines
    }
    dict set cursor position $stop
    dict incr cursor line $newlines

    # NaN and Inf pass through binary scan, and neither is a usable sample
    set largest 1.7976931348623157e308
    set columns {}
    set stride [expr {$width * $variables}]
    for {set index 0} {$index < $stride} {incr index} {
        set column {}
        for {set k $index} {$k < $count} {incr k $stride} {
            set value [lindex $values $k]
            if {$value != $value || abs($value) > $largest} {
                error "raw: $path: non-finite value $value at point\
                    [expr {$k / $stride}]"
            }
            lappend column $value
        }
        lappend columns $column
    }

    # pair up the real and imaginary columns
    if {$complex} {
        set pairs {}
        foreach {real imaginary} $columns {
            lappend pairs [lmap re $real im $imaginary {list $re $im}]
        }
        set columns $pairs
    }
    return $columns
}
