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

# the search logic's image for d_cosim, built by make rtl
# ngspice only logs that it cannot open a missing image and then waits for the logic forever
proc logic_image {root} {
    set image [file join $root build rtl neebal_cal.vvp]
    if {![file exists $image]} {
        fail "$image is missing: run make rtl first"
    }
    return $image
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

# the kit's standard-cell models, which the search RTL instantiates, for Icarus
proc cell_models {} {
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set paths [list [file join $library sg13g2_udp.v] [file join $library sg13g2_stdcell.v]]
    foreach path $paths {
        if {![file exists $path]} {
            fail "$path is missing"
        }
    }
    return $paths
}

# Icarus in the current folder: NAME.vvp from the sources, then runs of it whose output lands in NAME.out
proc icarus_compile {name top sources {options {}}} {
    if {[catch {exec iverilog -g2012 -Wno-timescale -s $top {*}$options -o $name.vvp {*}$sources \
            >& $name.compile.log}]} {
        fail "$name does not compile: see [file join [pwd] $name.compile.log]"
    }
}

proc icarus_run {name arguments} {
    if {[catch {exec vvp -n $name.vvp {*}$arguments > $name.out 2> $name.log}]} {
        fail "$name exited with an error: see $name.out and $name.log in [pwd]"
    }
    return [read_file $name.out]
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
