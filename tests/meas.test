package require tcltest 2.5
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
set caseDirectory [file join $testDirectory cases]
lappend auto_path [file join [file dirname $testDirectory] meas]
package require neebal::meas 1.0

# scratch files go under the system temporary folder, never the repository
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temporaryRoot $env(TMPDIR)
} else {
    set temporaryRoot /tmp
}
set scratch [file join $temporaryRoot neebal-meas-[pid]-[clock clicks]]
file mkdir $scratch
configure -tmpdir $scratch

# helpers
proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch within within

proc writeFile {name content} {
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel $content
    close $channel
    return $path
}

proc readFile {path} {
    set channel [open $path rb]
    set content [read $channel]
    close $channel
    return $content
}

# sine on a jittered time grid with a fixed seed
proc sine {amplitude offset frequency phase periods {seed 1} {perPeriod 200}} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set step [expr {1.0 / $frequency / $perPeriod}]
    set time 0.0
    set times {}
    set values {}
    for {set k 0} {$k <= $perPeriod * $periods} {incr k} {
        lappend times $time
        lappend values [expr {$offset
            + $amplitude * sin(2 * $pi * $frequency * $time + $phase)}]
        set time [expr {$time + $step * (0.2 + 1.6 * rand())}]
    }
    return [list $times $values]
}

# one ngspice run for every deck test, kept with its error if it fails
proc simulate {} {
    global caseDirectory scratch simulation
    if {[info exists simulation]} {
        return -code [dict get $simulation code] [dict get $simulation result]
    }
    set code [catch {
        set ngspice [auto_execok ngspice]
        if {$ngspice eq ""} {
            error "ngspice is not on PATH"
        }
        set binaryPath [file join $scratch sine_rc.binary.raw]
        set asciiPath [file join $scratch sine_rc.ascii.raw]
        set deck [string map [list @BINARY@ $binaryPath @ASCII@ $asciiPath] \
            [readFile [file join $caseDirectory sine_rc.cir]]]
        writeFile sine_rc.cir $deck

        # run in the scratch folder, so no .spiceinit from elsewhere is read
        set here [pwd]
        cd $scratch
        try {
            exec {*}$ngspice -b sine_rc.cir >& sine_rc.log
        } on error message {
            error "ngspice failed: $message\n[readFile sine_rc.log]"
        } finally {
            cd $here
        }
        dict create binary [raw::read $binaryPath] ascii [raw::read $asciiPath] \
            binaryPath $binaryPath asciiPath $asciiPath
    } result]
    set simulation [dict create code $code result $result]
    return -code $code $result
}

proc transient {format} {
    raw::plot [dict get [simulate] $format] transient*
}

proc acSweep {format} {
    raw::plot [dict get [simulate] $format] {ac analysis}
}

# raw files from ngspice
test raw-1.1 {ngspice binary file holds the transient and the ac plot} -body {
    lmap plot [dict get [simulate] binary] {
        list [dict get $plot plotname] [dict get $plot complex] [dict get $plot names]
    }
} -result {{{Transient Analysis} 0 {time v(a) v(b) v(c)}} {{AC Analysis} 1 {frequency v(a) v(b) v(c)}}}

test raw-1.2 {ngspice ascii file holds the same plots} -body {
    lmap plot [dict get [simulate] ascii] {
        list [dict get $plot plotname] [dict get $plot complex] [dict get $plot names]
    }
} -result {{{Transient Analysis} 0 {time v(a) v(b) v(c)}} {{AC Analysis} 1 {frequency v(a) v(b) v(c)}}}

test raw-1.3 {binary and ascii values agree to the ascii precision} -body {
    set worst 0.0
    foreach binaryPlot [dict get [simulate] binary] asciiPlot [dict get [simulate] ascii] {
        foreach name [dict get $binaryPlot names] {
            set left [concat {*}[raw::vector $binaryPlot $name]]
            set right [concat {*}[raw::vector $asciiPlot $name]]
            if {[llength $left] != [llength $right]} {
                return "$name: [llength $left] and [llength $right] values"
            }
            foreach u $left v $right {
                set worst [expr {max($worst, abs($u - $v) / max(abs($u), 1e-12))}]
            }
        }
    }
    expr {$worst < 1e-13 ? "ok" : $worst}
} -result ok

test raw-1.4 {transient time steps are not uniform} -body {
    set time [raw::vector [transient binary] time]
    set steps {}
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] {
        lappend steps [expr {$t1 - $t0}]
    }
    expr {[measure::maximum $steps] > 10 * [measure::minimum $steps]}
} -result 1

test raw-1.5 {vector names compare without case} -body {
    set plot [transient ascii]
    expr {[raw::vector $plot V(B)] eq [raw::vector $plot v(b)]}
} -result 1

test raw-1.6 {ac vectors are re im pairs} -body {
    set response [raw::vector [acSweep binary] v(c)]
    list [llength $response] [llength [lindex $response 0]] \
        [raw::real [lrange [raw::vector [acSweep binary] frequency] 0 0]]
} -result {201 2 10000.0}

test raw-1.7 {plot lookup by glob without case} -body {
    dict get [raw::plot [dict get [simulate] binary] *TRAN*] plotname
} -result {Transient Analysis}

test raw-1.8 {a missing plot is an error} -body {
    raw::plot [dict get [simulate] binary] noise*
} -returnCodes error -match glob -result {raw: no plot matches 'noise\*'*}

test raw-1.9 {a missing vector is an error naming it} -body {
    raw::vector [transient binary] v(zz)
} -returnCodes error -match glob -result {raw: no vector 'v(zz)' in plot 'Transient Analysis'*}

# measurements on the ngspice run
test deck-1.1 {amplitude of v(b) is 0.4 V from the binary file} -body {
    set plot [transient binary]
    measure::amplitude [raw::vector $plot time] [raw::vector $plot v(b)] 1e6 1e-6 4e-6
} -match within -result {0.4 4e-4}

test deck-1.2 {amplitude of v(a) is 0.8 V from the ascii file} -body {
    set plot [transient ascii]
    measure::amplitude [raw::vector $plot time] [raw::vector $plot v(a)] 1e6 1e-6 4e-6
} -match within -result {0.8 8e-4}

test deck-1.3 {mean of v(b) over whole periods is the offset} -body {
    set plot [transient binary]
    measure::mean [raw::vector $plot time] [raw::vector $plot v(b)] 1e-6 4e-6
} -match within -result {0.125 1e-4}

test deck-1.4 {mean of v(b) over a quarter period} -body {
    set plot [transient ascii]
    measure::mean [raw::vector $plot time] [raw::vector $plot v(b)] 1e-6 1.25e-6
} -match within -result {0.379648 1e-4}

test deck-1.5 {v(a) rises through 0.65 V at 1/12 us} -body {
    set plot [transient binary]
    measure::crossing [raw::vector $plot time] [raw::vector $plot v(a)] 0.65 rising
} -match within -result {83.333e-9 0.05e-9}

test deck-1.6 {v(a) falls through 0.65 V at 5/12 us} -body {
    set plot [transient binary]
    measure::crossing [raw::vector $plot time] [raw::vector $plot v(a)] 0.65 falling
} -match within -result {416.667e-9 0.05e-9}

test deck-1.7 {v(a) at 0.1 us} -body {
    set plot [transient binary]
    measure::value_at [raw::vector $plot time] [raw::vector $plot v(a)] 0.1e-6
} -match within -result {0.720228 1e-5}

test deck-1.8 {rc low-pass is 3.01 dB down at its corner} -body {
    set plot [acSweep binary]
    measure::db20 [measure::magnitude_at [raw::vector $plot frequency] \
        [raw::vector $plot v(c)] 1e6]
} -match within -result {-3.0103 0.005}

test deck-1.9 {rc low-pass at twice its corner, between sweep points} -body {
    set plot [acSweep ascii]
    measure::db20 [measure::magnitude_at [raw::vector $plot frequency] \
        [raw::vector $plot v(c)] 2.1e6]
} -match within -result {-7.3320 0.005}

test deck-1.10 {rc low-pass is flat two decades below its corner} -body {
    set plot [acSweep binary]
    measure::db20 [measure::magnitude_at [raw::vector $plot frequency] \
        [raw::vector $plot v(c)] 1e4]
} -match within -result {-0.00043 0.001}

# hand-written and generated raw files
test raw-2.1 {hand-written ascii file with a real and a complex plot} -body {
    set plots [raw::read [file join $caseDirectory two_plots.raw]]
    set transient [raw::plot $plots transient*]
    set ac [raw::plot $plots ac*]
    list [llength $plots] [raw::vector $transient time] \
        [raw::vector $transient v(out)] [raw::vector $transient i(vdd)] \
        [raw::vector $ac v(out)] [dict get $ac title]
} -result {2 {0.0 1e-9 3e-9} {1.0 1.25 0.75} {-0.0025 -0.00275 -0.00225} {{0.5 -0.5} {-0.1 0.2}} {two plots written by hand}}

proc binaryCopy {} {
    set header [join {
        {Title: two plots written by hand}
        {Plotname: Transient Analysis}
        {Flags: real}
        {No. Variables: 3}
        {No. Points: 3}
        Variables:
        "\t0\ttime\ttime"
        "\t1\tv(out)\tvoltage"
        "\t2\ti(vdd)\tcurrent"
        Binary:
    } \n]
    append content $header \n [binary format q* {
        0 1 -2.5e-3 1e-9 1.25 -2.75e-3 3e-9 0.75 -2.25e-3
    }]
    set header [join {
        {Title: two plots written by hand}
        {Plotname: AC Analysis}
        {Flags: complex}
        {No. Variables: 2}
        {No. Points: 2}
        Variables:
        "\t0\tfrequency\tfrequency grid=3"
        "\t1\tv(out)\tvoltage"
        Binary:
    } \n]
    append content $header \n [binary format q* {
        1e6 0 0.5 -0.5 1e7 0 -0.1 0.2
    }]
    return $content
}

test raw-2.2 {little-endian binary copy reads the same as the ascii file} -body {
    set path [writeFile two_plots.binary.raw [binaryCopy]]
    expr {[raw::read $path] eq [raw::read [file join $caseDirectory two_plots.raw]]}
} -result 1

# garbled input
test raw-3.1 {a missing file fails} -body {
    raw::read [file join $scratch no_such.raw]
} -returnCodes error -match glob -result {raw: cannot open */no_such.raw*}

test raw-3.2 {a point count larger than the data fails} -body {
    raw::read [file join $caseDirectory garbled.raw]
} -returnCodes error -match glob -result {raw: */garbled.raw: ends after 3 of 4 points}

test raw-3.3 {a binary file cut short fails} -body {
    set content [readFile [dict get [simulate] binaryPath]]
    set start [expr {[string first Binary:\n $content] + 8}]
    raw::read [writeFile cut.raw [string range $content 0 [expr {$start + 4000}]]]
} -returnCodes error -match glob -result {raw: */cut.raw: ends after 125 of * points}

test raw-3.4 {a binary file cut inside its second plot fails} -body {
    set content [readFile [dict get [simulate] binaryPath]]
    raw::read [writeFile cut_late.raw [string range $content 0 end-100]]
} -returnCodes error -match glob -result {raw: */cut_late.raw: ends after 199 of 201 points}

test raw-3.5 {trailing bytes after the last plot fail} -body {
    raw::read [writeFile trailing.raw "[binaryCopy]\x01\x02junk"]
} -returnCodes error -match glob -result {raw: */trailing.raw: line *: unparsed line*}

test raw-3.6 {a NaN in a binary block fails} -body {
    set content [binaryCopy]
    set at [expr {[string first Binary:\n $content] + 8 + 8 * 4}]
    set content [string replace $content $at [expr {$at + 7}] \
        [binary format w 0x7ff8000000000000]]
    raw::read [writeFile nan.raw $content]
} -returnCodes error -match glob -result {raw: */nan.raw: non-finite value NaN at point 1}

test raw-3.7 {an infinity in a binary block fails} -body {
    set content [binaryCopy]
    set at [expr {[string first Binary:\n $content] + 8 + 8 * 7}]
    set content [string replace $content $at [expr {$at + 7}] \
        [binary format w 0xfff0000000000000]]
    raw::read [writeFile infinity.raw $content]
} -returnCodes error -match glob -result {raw: */infinity.raw: non-finite value -Inf at point 2}

test raw-3.8 {an error after a binary block gives the line in the file} -body {
    set content [readFile [dict get [simulate] binaryPath]]
    set at [string last "Flags: complex" $content]
    set line [llength [split [string range $content 0 $at] \n]]
    set content [string replace $content $at [expr {$at + 13}] "Flags: complex bogus"]
    set message [list [catch {raw::read [writeFile flagged.raw $content]} result] $result]
    expr {[string match "1 {raw: *flagged.raw: line $line: unknown flag 'bogus'}" $message]
        ? "ok" : "$line $message"}
} -result ok

set goodAscii [readFile [file join $caseDirectory two_plots.raw]]

test raw-3.9 {a non-numeric ascii value fails} -body {
    raw::read [writeFile word.raw [string map {1.250000000000000e+00 1.25volt} $goodAscii]]
} -returnCodes error -match glob -result {raw: */word.raw: line 16: non-numeric value '1.25volt'}

test raw-3.10 {a complex value without its imaginary part fails} -body {
    raw::read [writeFile half.raw [string map {5.000000000000000e-01,-5.000000000000000e-01 0.5} $goodAscii]]
} -returnCodes error -match glob -result {raw: */half.raw: line *: expected a complex value*}

test raw-3.11 {a missing Variables: header fails} -body {
    raw::read [writeFile novariables.raw [string map {Variables:\n Vectors:\n} $goodAscii]]
} -returnCodes error -match glob -result {raw: */novariables.raw: expected 'Variables:' header at line 6*}

test raw-3.12 {fewer variable lines than the header gives fails} -body {
    raw::read [writeFile fewvariables.raw [string map {"\t2\ti(vdd)\tcurrent\n" ""} $goodAscii]]
} -returnCodes error -match glob -result {raw: */fewvariables.raw: line 9: expected variable 2, found 'Values:'}

test raw-3.13 {an unparsed header line fails} -body {
    raw::read [writeFile unparsed.raw "garbage\n$goodAscii"]
} -returnCodes error -match glob -result {raw: */unparsed.raw: line 1: unparsed line 'garbage'}

test raw-3.14 {more points than the header gives fails} -body {
    raw::read [writeFile extra.raw [string map {"No. Points: 3" "No. Points: 2"} $goodAscii]]
} -returnCodes error -match glob -result {raw: */extra.raw: line 19: more points than*}

test raw-3.15 {points out of order fail} -body {
    raw::read [writeFile order.raw [string map {"\n 1\t" "\n 2\t"} $goodAscii]]
} -returnCodes error -match glob -result {raw: */order.raw: line 15: expected point 1, found point 2}

test raw-3.16 {a point with a value missing fails} -body {
    raw::read [writeFile short.raw [string map {"\t-2.750000000000000e-03\n" ""} $goodAscii]]
} -returnCodes error -match glob -result {raw: */short.raw: line 17: point 1 holds 2 of 3 values}

test raw-3.17 {an empty file fails} -body {
    raw::read [writeFile empty.raw ""]
} -returnCodes error -match glob -result {raw: */empty.raw: no plot found}

test raw-3.18 {an unknown flag fails} -body {
    raw::read [writeFile flag.raw [string map {"Flags: real" "Flags: real stepped"} $goodAscii]]
} -returnCodes error -match glob -result {raw: */flag.raw: line 3: unknown flag 'stepped'}

test raw-3.19 {a folder in place of a file fails} -body {
    raw::read $scratch
} -returnCodes error -match glob -result {raw: cannot read *}

# sines generated here
set pi [expr {acos(-1.0)}]

test amplitude-1.1 {amplitude of a sine with an offset on a jittered grid} -body {
    lassign [sine 1.7 -0.3 3.3e6 0 20] t y
    measure::amplitude $t $y 3.3e6 [expr {2 / 3.3e6}] [expr {15.5 / 3.3e6}]
} -match within -result {1.7 1.7e-3}

test amplitude-1.2 {phase does not change the amplitude} -body {
    lmap phase [list 0 1.0 [expr {$pi / 2}] 2.5 [expr {-$pi}]] {
        lassign [sine 1.7 -0.3 3.3e6 $phase 20 [incr seed]] t y
        set value [measure::amplitude $t $y 3.3e6 [expr {1 / 3.3e6}] [expr {19 / 3.3e6}]]
        expr {abs($value - 1.7) < 1.7e-3 ? "ok" : $value}
    }
} -result {ok ok ok ok ok}

test amplitude-1.3 {amplitude is half the peak-to-peak, not all of it} -body {
    lassign [sine 0.25 0.1 1e8 0.3 12 5] t y
    set amplitude [measure::amplitude $t $y 1e8 1e-8 1.1e-7]
    expr {$amplitude / (([measure::maximum $y] - [measure::minimum $y]) / 2)}
} -match within -result {1.0 1e-3}

test amplitude-1.4 {a large offset does not leak into a small sine} -body {
    lassign [sine 0.01 10.0 1e6 0.7 12 9] t y
    measure::amplitude $t $y 1e6 0.5e-6 7.8e-6
} -match within -result {0.01 1e-5}

test amplitude-1.5 {a sine has nothing at twice its frequency} -body {
    lassign [sine 1.0 0.5 1e6 0.4 12 11] t y
    measure::amplitude $t $y 2e6 1e-6 11e-6
} -match within -result {0.0 1e-3}

test amplitude-1.6 {two tones are told apart} -body {
    lassign [sine 1.0 0.0 1e6 0.0 10 13 600] t y
    set y [lmap time $t value $y {expr {$value + 0.3 * cos(2 * $pi * 3e6 * $time)}}]
    lmap frequency {1e6 3e6} expected {1.0 0.3} {
        set value [measure::amplitude $t $y $frequency 1e-6 9e-6]
        expr {abs($value - $expected) < 1e-3 * $expected ? "ok" : $value}
    }
} -result {ok ok}

test amplitude-1.7 {a seventh harmonic does not alias onto the fundamental} -body {
    lassign [sine 1.0 0.2 1e6 0.0 10 19 1400] t y
    set y [lmap time $t value $y {expr {$value + 0.5 * sin(2 * $pi * 7e6 * $time)}}]
    measure::amplitude $t $y 1e6 1e-6 9e-6
} -match within -result {1.0 1e-3}

test amplitude-1.8 {a window shorter than a period fails} -body {
    lassign [sine 1.0 0.0 1e6 0.0 4] t y
    measure::amplitude $t $y 1e6 1e-6 1.9e-6
} -returnCodes error -match glob -result {measure: window * is shorter than one period*}

test amplitude-1.9 {a window past the samples fails} -body {
    lassign [sine 1.0 0.0 1e6 0.0 4] t y
    measure::amplitude $t $y 1e6 5e-6 7e-6
} -returnCodes error -match glob -result {measure: no samples in *}

# mean
test mean-1.1 {trapezoid mean with interpolated edges} -body {
    measure::mean {0 1 3 4 10} {0 2 2 8 8} 0.5 5
} -match within -result {3.944444 1e-6}

test mean-1.2 {mean of a sine over whole periods on a jittered grid} -body {
    lassign [sine 2.0 -0.75 1e6 1.1 12 17] t y
    measure::mean $t $y 1e-6 11e-6
} -match within -result {-0.75 1e-3}

test mean-1.3 {swapped window edges fail} -body {
    measure::mean {0 1 2} {0 1 2} 1.5 0.5
} -returnCodes error -match glob -result {measure: empty window*}

test mean-1.4 {a window reaching past the samples fails} -body {
    measure::mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {measure: window \[1,3\] reaches outside*}

test mean-1.5 {a non-numeric sample fails} -body {
    measure::mean {0 1 2} {0 x 2} 0 2
} -returnCodes error -result {measure: ordinate holds a non-numeric value 'x' at index 1}

# worst-case picks
test worst-1.1 {max of two values in both orders} -body {
    list [measure::worst {1.0 3.0} max] [measure::worst {3.0 1.0} max]
} -result {{1 3.0} {0 3.0}}

test worst-1.2 {min of two values in both orders} -body {
    list [measure::worst {1.0 3.0} min] [measure::worst {3.0 1.0} min]
} -result {{0 1.0} {1 1.0}}

test worst-1.3 {negative values are not compared by magnitude} -body {
    list [measure::worst {-1 -3} max] [measure::worst {-3 -1} max] \
        [measure::worst {-1 -3} min] [measure::worst {-3 -1} min]
} -result {{0 -1} {1 -1} {1 -3} {0 -3}}

test worst-1.4 {ties pick the first index} -body {
    list [measure::worst {2 5 5 1 1} max] [measure::worst {2 5 5 1 1} min]
} -result {{1 5} {3 1}}

test worst-1.5 {maximum and minimum in both orders} -body {
    list [measure::maximum {1.0 3.0}] [measure::maximum {3.0 1.0}] \
        [measure::minimum {1.0 3.0}] [measure::minimum {3.0 1.0}]
} -result {3.0 3.0 1.0 1.0}

test worst-1.6 {an empty list fails} -body {
    measure::maximum {}
} -returnCodes error -result {measure: no values to pick from}

test worst-1.7 {an unknown direction fails} -body {
    measure::worst {1 2} largest
} -returnCodes error -match glob -result {measure: direction must be max or min*}

# interpolation
test value-1.1 {linear interpolation between samples and at the ends} -body {
    list [measure::value_at {0 1 2} {0 10 40} 1.5] \
        [measure::value_at {0 1 2} {0 10 40} 0] \
        [measure::value_at {0 1 2} {0 10 40} 2]
} -result {25.0 0.0 40.0}

test value-1.2 {integer samples interpolate in floating point} -body {
    measure::value_at {0 2} {0 1} 1
} -result 0.5

test value-1.3 {a point below the range fails} -body {
    measure::value_at {0 1 2} {0 10 40} -0.1
} -returnCodes error -match glob -result {measure: -0.1 is outside the samples*}

test value-1.4 {a point above the range fails} -body {
    measure::value_at {0 1 2} {0 10 40} 2.1
} -returnCodes error -match glob -result {measure: 2.1 is outside the samples*}

test value-1.5 {a decreasing abscissa fails} -body {
    measure::value_at {0 2 1} {0 10 40} 0.5
} -returnCodes error -match glob -result {measure: abscissa decreases at index 2*}

test magnitude-1.1 {magnitude is interpolated in log frequency} -body {
    list [measure::magnitude_at {1e3 1e4 1e5} {{1 0} {0 -0.5} {0.1 0}} 1e3] \
        [measure::magnitude_at {1e3 1e4 1e5} {{1 0} {0 -0.5} {0.1 0}} [expr {sqrt(1e7)}]] \
        [measure::magnitude_at {1e3 1e4 1e5} {{1 0} {0 -0.5} {0.1 0}} 1e4]
} -result {1.0 0.75 0.5}

test magnitude-1.2 {a frequency outside the sweep fails} -body {
    measure::magnitude_at {1e3 1e4} {{1 0} {0.5 0}} 2e4
} -returnCodes error -match glob -result {measure: 2e4 Hz is outside the sweep*}

test db20-1.1 {db20 of positive values} -body {
    list [measure::db20 10] [format %.4f [measure::db20 0.5]]
} -result {20.0 -6.0206}

test db20-1.2 {db20 of zero fails} -body {
    measure::db20 0
} -returnCodes error -result {measure: db20 of non-positive value 0}

test db20-1.3 {db20 of a negative value fails} -body {
    measure::db20 -0.5
} -returnCodes error -result {measure: db20 of non-positive value -0.5}

test crossing-1.1 {rising and falling crossings differ} -body {
    list [measure::crossing {0 1 2 3 4} {0 2 0 2 0} 1 rising] \
        [measure::crossing {0 1 2 3 4} {0 2 0 2 0} 1 falling] \
        [measure::crossing {0 1 2 3 4} {2 0 2 0 2} 1 rising] \
        [measure::crossing {0 1 2 3 4} {2 0 2 0 2} 1]
} -result {0.5 1.5 1.5 0.5}

test crossing-1.2 {a level never reached fails} -body {
    measure::crossing {0 1 2} {0 2 0} 5 rising
} -returnCodes error -result {measure: no rising crossing of 5}

test crossing-1.3 {an unknown edge fails} -body {
    measure::crossing {0 1 2} {0 2 0} 1 up
} -returnCodes error -match glob -result {measure: edge must be rising, falling or either*}

file delete -force $scratch
test band-power-1.1 {a flat density integrates to its square times the band} -body {
    measure::band_power {1e3 1e4 1e5 1e6} {2e-12 2e-12 2e-12 2e-12} 2e3 5e5
} -match within -result {1.992e-18 1e-27}

test band-power-1.2 {a density rising as f is exact between log-spaced points} -body {
    set frequencies {1e6 1e7 1e8 1e9}
    set densities [lmap frequency $frequencies {expr {1e-12 * $frequency / 1e6}}]
    expr {[measure::band_power $frequencies $densities 1e6 1e9] / (1e-24 / 1e12 * (1e27 - 1e18) / 3)}
} -match within -result {1.0 1e-9}

test band-power-1.3 {a 1/f density gives its log ratio} -body {
    set frequencies {1e3 1e4 1e5}
    set densities [lmap frequency $frequencies {expr {sqrt(1e-20 / $frequency)}}]
    measure::band_power $frequencies $densities 1e3 1e5
} -match within -result {4.605170186e-20 1e-28}

test band-power-1.4 {a band beyond the sweep fails} -body {
    measure::band_power {1e3 1e4} {1e-12 1e-12} 1e3 1e5
} -returnCodes error -match glob -result {measure: the band*is outside the sweep*}

test band-power-1.5 {a garbled density fails} -body {
    measure::band_power {1e3 1e4 1e5} {1e-12 nan 1e-12} 1e3 1e5
} -returnCodes error -match glob -result {measure: ordinate holds a non-numeric value*}

test tolerable-1.1 {the largest rate below the first failing one} -body {
    measure::tolerable {{0.1 0.5} {0.2 1.5} {0.3 2.3} {0.4 1.0}} 2.0
} -result 0.2

test tolerable-1.2 {the cases may come in any order and with either sign} -body {
    list [measure::tolerable {{-0.4 1.0} {0.3 2.3} {-0.2 -1.5} {0.1 0.5}} 2.0] \
        [measure::tolerable {{0.1 0.5} {-0.2 -1.5} {0.3 2.3} {-0.4 1.0}} 2.0]
} -result {0.2 0.2}

test tolerable-1.3 {a negative figure beyond the limit fails as a positive one does} -body {
    measure::tolerable {{0.1 0.5} {0.2 -2.5} {0.3 1.0}} 2.0
} -result 0.1

test tolerable-1.4 {with no failure the largest rate is tolerable} -body {
    measure::tolerable {{0.3 0.1} {0.1 0.5} {0.2 1.5}} 2.0
} -result 0.3

test tolerable-1.5 {a failure at the smallest rate leaves nothing tolerable and fails} -body {
    measure::tolerable {{0.1 3.0} {0.2 0.5}} 2.0
} -returnCodes error -match glob -result {measure: the smallest rate 0.1 already exceeds 2.0}

test tolerable-1.6 {a garbled case fails} -body {
    measure::tolerable {{0.1 0.5} {0.2}} 2.0
} -returnCodes error -match glob -result {measure: a case must be*}

cleanupTests
