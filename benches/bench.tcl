proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

# environment and tools that a testbench cannot run without
proc require {variables tools} {
    foreach name $variables {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice in batch mode; any error line voids the run
proc simulate {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        fail "ngspice failed on [file tail $deck]: see $log"
    }
    set text [read_file $log]
    foreach pattern {{(?n)^\s*(Error|Fatal)\y} {Timestep too small} {simulation\(s\) aborted}
                     {(?n)^Undefined parameter} {Unable to open input file} {measure .* failed}} {
        if {[regexp -nocase -- $pattern $text line]} {
            fail "[file tail $deck]: '$line' in $log"
        }
    }
    return $text
}

# the receiver and its surroundings: photodiodes, pads and the 100 ohm load
proc circuit {root folder imbalance} {
    set cosim [string map [list {$ROOT} $root] [read_file [file join $root benches cosim.inc]]]
    write_file [file join $folder cosim.inc] $cosim
    return [string map [list @ROOT@ $root @FOLDER@ $folder @IMBALANCE@ $imbalance] {
.include @ROOT@/cells/neebal.spice

* photodiode pair on their own rail
vpd vpd 0 {vdd}
ipa vpd pa dc {200u + @IMBALANCE@ / 2} ac 1
cpa vpd pa 50f
rpa pa in 5
ipb pb 0 {200u - @IMBALANCE@ / 2}
cpb pb 0 50f
rpb in pb 5
cpad1 in 0 150f
cpad2 in 0 150f

* load and output pads
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

* receiver
xrx in outp outn ibias code6 code5 code4 code3 code2 code1 code0 half en cmpclk cmp vcc vddl 0 neebal
}]
}
