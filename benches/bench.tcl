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
proc logic_image {root {name neebal_cal}} {
    set image [file join $root build rtl $name.vvp]
    if {![file exists $image]} {
        fail "$image is missing: run make rtl first"
    }
    return $image
}

# ngspice in batch mode; any error line voids the run
# with stall_allowed, a run that stopped on 'timestep too small' returns an empty log for the caller to retry
proc simulate {deck log {stall_allowed 0}} {
    set failed [catch {exec ngspice -b $deck >& $log} message]
    set text [expr {[file exists $log] ? [read_file $log] : ""}]
    if {$stall_allowed && [regexp -nocase {Timestep too small} $text]} {
        return ""
    }
    if {$failed} {
        fail "ngspice failed on [file tail $deck]: see $log"
    }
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

# compile and run one testbench; its own totals close its output
proc run_testbench {name top sources {options {}} {arguments {}}} {
    icarus_compile $name $top [concat $sources [cell_models]] $options
    set output [icarus_run $name $arguments]
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]} {
        fail "$name did not finish: see [file join [pwd] $name.out]"
    }
    foreach line [split $output \n] {
        if {[string match "FAIL *" $line]} {
            puts stderr "$::bench: $name: $line"
        }
    }
    return [list $passed $failed $output]
}

# the five corners' model parameters as the logic testbenches' plants, in plants.txt, and tt alone
# in plants_noise.txt
proc write_plants {root} {
    set plants [lsort [glob -nocomplain -directory [file join $root tests cases] model_*.par]]
    if {[llength $plants] != 5} {
        fail "expected the parameter files of five corners in tests/cases, found [llength $plants]"
    }
    write_file plants.txt "[join $plants \n]\n"
    set typical [file join $root tests cases model_tt.par]
    if {$typical ni $plants} {
        fail "tests/cases/model_tt.par is missing"
    }
    write_file plants_noise.txt "$typical\n"
}

# the logic synthesised by Yosys in the kit's cells, into netlist.v
proc synthesise {liberty sources top} {
    write_file synthesis.ys [string map [list @LIBERTY@ $liberty @RTL@ [join $sources { }] @TOP@ $top] {
read_liberty -lib @LIBERTY@
read_slang @RTL@ --top @TOP@
synth -top @TOP@ -flatten
dfflibmap -liberty @LIBERTY@
abc -liberty @LIBERTY@
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
write_verilog -noattr netlist.v
}]
    if {[catch {exec yosys -q -l synthesis.log synthesis.ys 2>@1} message]} {
        fail "synthesis failed: $message"
    }
    if {[regexp {\\\$_\w+} [read_file netlist.v] generic]} {
        fail "the netlist still holds the generic cell $generic"
    }
}

proc unknowns {name output} {
    if {![regexp -line {^unknowns = (\d+)$} $output -> count]} {
        fail "$name printed no count of unknown outputs"
    }
    return $count
}

# one channel's signal pins, and its photodiode pair, pads and load on the board; SUFFIX ends the name
# of every node and device, so that two channels can stand in one deck
proc channel_board {suffix imbalance} {
    return [string map [list @S@ $suffix @IMBALANCE@ $imbalance] {rpin_in@S@ board_in@S@ in@S@ 0.2
rpin_outp@S@ outp@S@ board_outp@S@ 0.2
rpin_outn@S@ outn@S@ board_outn@S@ 0.2

* photodiode pair with its pads on the board
vpd@S@ vpd@S@ board {vdd}
ipa@S@ vpd@S@ pa@S@ dc {200u + @IMBALANCE@ / 2} ac 1
cpa@S@ vpd@S@ pa@S@ 50f
rpa@S@ pa@S@ board_in@S@ 5
ipb@S@ pb@S@ board {200u - @IMBALANCE@ / 2}
cpb@S@ pb@S@ board 50f
rpb@S@ board_in@S@ pb@S@ 5
cpad1@S@ board_in@S@ board 150f
cpad2@S@ board_in@S@ board 150f

* load and its pads on the board
rload@S@ board_outp@S@ board_outn@S@ 100
cpadp@S@ board_outp@S@ board 150f
cpadn@S@ board_outn@S@ board 150f}]
}

# the receiver and its surroundings: photodiodes, pads and the 100 ohm load on the board, joined to the
# die by the package's 0.2 ohm a pin; node 0 is the die's VSS, and the caller's supplies drive
# board_vcc and board_vddl against board
# the step select is held at STEP_LEVEL, a level or the body of a source, through 100 ohm
proc circuit {root folder imbalance {step_level 0}} {
    set cosim [string map [list {$ROOT} $root] [read_file [file join $root benches cosim.inc]]]
    write_file [file join $folder cosim.inc] $cosim
    return [string map [list @ROOT@ $root @CHANNEL@ [channel_board "" $imbalance] @STEP@ $step_level] {
.include @ROOT@/cells/neebal.spice

* package, 0.2 ohm a pin
rpin_vss 0 board 0.2
rpin_vcc board_vcc vcc 0.2
rpin_vddl board_vddl vddl 0.2
@CHANNEL@

* step select
vstep step_source 0 @STEP@
rstep step_source step 100

* receiver
xrx in outp outn ibias code6 code5 code4 code3 code2 code1 code0 half en cmpclk cmp step vcc vddl 0 neebal
}]
}

# neebal_dual on the same board, each channel with its own VCC and VSS pins, photodiode pair and load;
# channel A's nodes end in _a and B's in _b, node 0 is A's VSS on the die, and B's VSS reaches the board
# through its own pin; the supplies drive board_vcc, board_vddl and board_ibias against board
proc dual_circuit {root folder imbalance_a imbalance_b {step_level 0}} {
    set cosim [string map [list {$ROOT} $root] [read_file [file join $root benches cosim_dual.inc]]]
    write_file [file join $folder cosim_dual.inc] $cosim
    set codes {}
    foreach channel {_a _b} {
        set ports {}
        foreach bit {6 5 4 3 2 1 0} {
            lappend ports code$bit$channel
        }
        lappend ports half$channel en$channel cmpclk$channel cmp$channel
        dict set codes $channel [join $ports { }]
    }
    return [string map [list @ROOT@ $root @CHANNEL_A@ [channel_board _a $imbalance_a] \
        @CHANNEL_B@ [channel_board _b $imbalance_b] @LOGIC_A@ [dict get $codes _a] @LOGIC_B@ [dict get $codes _b] \
        @STEP@ $step_level] {
.include @ROOT@/cells/neebal.spice
.include @ROOT@/cells/neebal_dual.spice

* package, 0.2 ohm a pin
rpin_vss_a 0 board 0.2
rpin_vss_b vss_b board 0.2
rpin_vcc_a board_vcc vcc_a 0.2
rpin_vcc_b board_vcc vcc_b 0.2
rpin_vddl board_vddl vddl 0.2
rpin_ibias board_ibias ibias 0.2

* channel A
@CHANNEL_A@

* channel B
@CHANNEL_B@

* step select
vstep step_source 0 @STEP@
rstep step_source step 100

* receivers
xdual in_a outp_a outn_a in_b outp_b outn_b ibias
+ @LOGIC_A@
+ @LOGIC_B@
+ step vcc_a 0 vcc_b vss_b vddl neebal_dual
}]
}

# the receiver's power-up and search around the circuit of circuit; the caller gives the supplies
# LOGIC, the include file in the folder and the instance of the logic, serves the dual's circuit
proc receiver_transient {common folder supplies reset_release cal_rise {logic {}}} {
    if {![llength $logic]} {
        set logic {cosim.inc
"xlogic clk rst_n cal cmp code6 code5 code4 code3 code2 code1 code0 half en cmpclk done vddl 0 cal_cosim"}
    }
    lassign $logic include instance
    return [string map [list @COMMON@ $common @FOLDER@ $folder @SUPPLIES@ $supplies \
        @RESET@ $reset_release @CAL@ $cal_rise @INCLUDE@ $include @INSTANCE@ $instance \
        @RESET1@ [expr {$reset_release + 1e-9}] @CAL1@ [expr {$cal_rise + 1e-9}]] {
@COMMON@
.include @FOLDER@/@INCLUDE@

@SUPPLIES@

* clock, reset and start through 100 ohm with 1 ns edges
vclk clk_source 0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 @RESET@ 0 @RESET1@ {vddl})
rrst rst_source rst_n 100
vcal cal_source 0 pwl(0 0 @CAL@ 0 @CAL1@ {vddl})
rcal cal_source cal 100

@INSTANCE@
}]
}

# a fringe into a node from START to END, as lines to append to a transient deck
# the sine sets no breakpoints and gets about 11 points a cycle, too few for the amplitude measure,
# so a marker on a lone resistor puts a breakpoint every 0.5 ns during the fringe
proc fringe_source {node amplitude frequency start end} {
    set marks {}
    set count [expr {int(round(($end - $start) / 0.5e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend marks [format %.6e [expr {$start + $i * 0.5e-9}]] [expr {$i % 2 ? "1m" : 0}]
    }
    return "\n* fringe\nifringe 0 $node sin(0 $amplitude $frequency $start)\nvmark mark 0 pwl(0 0 [join $marks { }])\nrmark mark 0 1k\n"
}

# ngspice expression for the voltage from node a to node b
proc difference {a b} {
    if {$a eq "0" && $b eq "0"} {
        return 0
    }
    if {$b eq "0"} {
        return "v($a)"
    }
    if {$a eq "0"} {
        return "-v($b)"
    }
    return "v($a) - v($b)"
}

# stress probes over a whole transient: the highest VCE of every npn13G2, and the highest
# |VDS|, |VGS| and |VGD| of every thin-oxide MOS of the analog blocks
proc stress_probes {deck} {
    set lines [netlist::read $deck]
    set hbts [netlist::devices $lines npn13G2]
    if {[llength $hbts] < 20} {
        fail "only [llength $hbts] npn13G2 instances found in the netlist"
    }

    # the kit's logic cells run from VDDL by design, so their thin-oxide devices are left out; the
    # up shifters' input inverter runs from VDDL too, and its devices are reported apart as shifter
    set cells {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(sg13g2_\S+)} $line -> cell]} {
            lappend cells [string tolower $cell]
        }
    }
    # the HBTs are named too, because netlist::devices fails on a device type that it was not asked for
    set excluded {}
    foreach instance [netlist::devices $lines [concat npn13G2 [lsort -unique $cells]]] {
        lappend excluded "[lindex $instance 0]."
    }
    set shifters {}
    foreach instance [netlist::devices $lines {npn13G2 upshift}] {
        lappend shifters "[lindex $instance 0]."
    }
    set hbt_paths [lmap device $hbts {lindex $device 0}]
    set mos {}
    foreach device [netlist::devices $lines {npn13G2 sg13_lv_nmos sg13_lv_pmos}] {
        set path [lindex $device 0]
        if {$path in $hbt_paths || [Within $path $excluded]} {
            continue
        }
        lappend mos [linsert $device end [expr {[Within $path $shifters] ? "shifter" : "analog"}]]
    }
    if {![llength [lsearch -all -index 2 $mos analog]]} {
        fail "no thin-oxide MOS found in the analog blocks"
    }

    set nodes {}
    set lines {}
    foreach device $hbts {
        lassign $device path terminals
        lassign $terminals collector base emitter
        lappend nodes $collector $emitter
        lappend lines "let vce = vecmax([difference $collector $emitter])" "echo \"vce $path \$&vce\""
    }
    foreach device $mos {
        lassign $device path terminals group
        lassign $terminals drain gate source
        lappend nodes $drain $gate $source
        lappend lines "let vds = vecmax(abs([difference $drain $source]))" \
            "let vgs = vecmax(abs([difference $gate $source]))" \
            "let vgd = vecmax(abs([difference $gate $drain]))" \
            "echo \"lv $group $path \$&vds \$&vgs \$&vgd\""
    }
    set saved {}
    foreach node [lsort -unique $nodes] {
        if {$node ne "0"} {
            lappend saved "v($node)"
        }
    }
    return [dict create hbts [llength $hbts] mos [llength $mos] saved $saved lines $lines]
}

proc Within {path prefixes} {
    foreach prefix $prefixes {
        if {[string first $prefix $path] == 0} {
            return 1
        }
    }
    return 0
}

# the highest of each stress figure in a log, and the device that has it
proc stress_figures {log probes} {
    set vce_paths {}
    set vce_values {}
    foreach {-> path value} [regexp -all -inline -line {^vce (\S+) (\S+)$} $log] {
        lappend vce_paths $path
        lappend vce_values $value
    }
    if {[llength $vce_values] != [dict get $probes hbts]} {
        fail "VCE was read for [llength $vce_values] of [dict get $probes hbts] HBTs"
    }
    set lv [dict create analog {} shifter {}]
    foreach {-> group path vds vgs vgd} [regexp -all -inline -line {^lv (\S+) (\S+) (\S+) (\S+) (\S+)$} $log] {
        foreach name {VDS VGS VGD} value [list $vds $vgs $vgd] {
            dict lappend lv $group [list "$path $name" $value]
        }
    }
    set read [expr {[llength [dict get $lv analog]] + [llength [dict get $lv shifter]]}]
    if {$read != 3 * [dict get $probes mos]} {
        fail "thin-oxide voltages were read for [expr {$read / 3}] of [dict get $probes mos] MOS"
    }
    lassign [measure::worst $vce_values max] vce_index vce_max
    set stress [dict create vce_max $vce_max vce_device [lindex $vce_paths $vce_index]]
    foreach group {analog shifter} key {lv shifter} {
        set found [dict get $lv $group]
        if {![llength $found]} {
            dict set stress ${key}_max ""
            dict set stress ${key}_device none
            continue
        }
        lassign [measure::worst [lmap item $found {lindex $item 1}] max] index value
        dict set stress ${key}_max $value
        dict set stress ${key}_device [lindex $found $index 0]
    }
    return $stress
}

# the node on the core's STEP port in a transient deck, which the up shifter drives
proc core_step_line {header transient folder} {
    set deck [file join $folder transient.sp]
    write_file $deck "$header$transient\n.end\n"
    set lines [netlist::read $deck]
    set ports [netlist::ports $lines core]
    set index [lsearch -exact $ports step]
    if {$index < 0} {
        fail "the core has no STEP port: [join $ports { }]"
    }
    # the HBTs are named too, because netlist::devices fails on a device type that it was not asked for
    set hbts [lmap device [netlist::devices $lines npn13G2] {lindex $device 0}]
    set cores {}
    foreach device [netlist::devices $lines {npn13G2 core}] {
        if {[lindex $device 0] ni $hbts} {
            lappend cores $device
        }
    }
    if {[llength $cores] != 1} {
        fail "[llength $cores] instances of the core found in the netlist"
    }
    return [lindex $cores 0 1 $index]
}

# CODE at a time of a transient plot; DONE must have risen by then
# SUFFIX names a channel of the dual's circuit
proc code_at {plot at vddl {suffix ""}} {
    set time [raw::vector $plot time]
    if {[measure::value_at $time [raw::vector $plot v(done$suffix)] $at] < $vddl / 2} {
        fail "DONE$suffix had not risen by [expr {$at * 1e6}] us"
    }
    set code 0
    foreach bit {6 5 4 3 2 1 0} {
        if {[measure::value_at $time [raw::vector $plot v(code$bit$suffix)] $at] > $vddl / 2} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# sources that hold one channel's logic lines at a code, with HALF and EN high and the comparator's
# clock low; SUFFIX names a channel of the dual's circuit
proc held_logic {code {suffix ""}} {
    set lines {}
    foreach bit {6 5 4 3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? "{vddl}" : 0}]
        lappend lines "vcode$bit$suffix code$bit${suffix}_source 0 $level" \
            "rcode$bit$suffix code$bit${suffix}_source code$bit$suffix 100"
    }
    lappend lines "vhalf$suffix half${suffix}_source 0 {vddl}" "rhalf$suffix half${suffix}_source half$suffix 100" \
        "ven$suffix en${suffix}_source 0 {vddl}" "ren$suffix en${suffix}_source en$suffix 100" \
        "vcmpclk$suffix cmpclk$suffix 0 0"
    return [join $lines \n]
}

# the receiver held at a code: the AC response into ac.raw, and with the DAC disabled the DC
# transfer over +-100 uA into dc.raw; given a STEP level, the AC response with STEP at that level
# follows the first into ac_low.raw in place of the DC transfer
proc held_code {header common folder code {low_step ""}} {
    if {$low_step eq ""} {
        set second "alter ven dc = 0\ndc inull -100u 100u 2u\nwrite $folder/dc.raw v(outp) v(outn)"
    } else {
        set second "alter vstep dc = $low_step\nac dec 10 1e3 1e9\nwrite $folder/ac_low.raw v(outp) v(outn)"
    }
    set small [string map [list @COMMON@ $common @SOURCES@ [held_logic $code] @FOLDER@ $folder @SECOND@ $second] {
@COMMON@

* supplies and reference
vcc board_vcc board {vdd}
vddl board_vddl board {vddl}
ibias board_vcc ibias 100u

* logic held at the code, with HALF and EN high and the comparator idle
@SOURCES@
inull 0 in dc 0

.control
set num_threads=1
save v(outp) v(outn)
ac dec 10 1e3 1e9
set filetype=binary
write @FOLDER@/ac.raw v(outp) v(outn)
@SECOND@
.endc
.end
}]
    write_file [file join $folder small.sp] "$header$small"
    simulate [file join $folder small.sp] [file join $folder small.log]
}

# differential transimpedance magnitudes of ac.raw, or another AC raw file, at the given frequencies
# SUFFIX names a channel of the dual's circuit
proc transimpedance {folder frequencies {name ac.raw} {suffix ""}} {
    set ac [raw::plot [raw::read [file join $folder $name]] AC*]
    set axis [lmap value [raw::vector $ac frequency] {lindex $value 0}]
    set response [lmap p [raw::vector $ac v(outp$suffix)] n [raw::vector $ac v(outn$suffix)] {
        list [expr {[lindex $p 0] - [lindex $n 0]}] [expr {[lindex $p 1] - [lindex $n 1]}]
    }]
    return [lmap frequency $frequencies {measure::magnitude_at $axis $response $frequency}]
}

# a transient of the receiver with its stress probes, written as transient.sp and transient.raw
# with the saved vectors; returns the stress figures and the run's seconds
# the run starts at the first of TOLERANCES and steps down the list while it stalls
proc run_transient {header transient folder stop saved {tolerances {1e-3 5e-4 1e-4}}} {
    set deck [file join $folder transient.sp]
    write_file $deck "$header$transient\n.end\n"
    set probes [stress_probes $deck]
    set nodes {}
    foreach node [dict get $probes saved] {
        if {$node ni $saved} {
            lappend nodes $node
        }
    }

    # trtol stays at the 1 that ngspice sets once XSPICE devices are present, because with 7
    # three of 24 mismatch samples stalled with 'timestep too small' while the comparator regenerated;
    # the step cap of 50 ns only bounds the quiet stretches, where 10 ns cost about 12% more CPU
    # the transient takes ngspice's default reltol of 1e-3 in place of the 1e-4 of the small-signal
    # decks, which halves its CPU time and moved the residual at tt by 0.0002 uA; some runs stall there,
    # so a run that stalls is run again at a tighter reltol, down to 1e-4, and says so
    append transient "
.control
set num_threads=1
option klu
option reltol=@RELTOL@
save [join [concat $saved $nodes] { }]
tran 10n $stop 0 50n
[join [dict get $probes lines] \n]
set filetype=binary
write $folder/transient.raw [join $saved { }]
.endc
.end
"
    set started [clock milliseconds]
    set log_file [file join $folder transient.log]
    foreach reltol $tolerances {
        write_file $deck "$header[string map [list @RELTOL@ $reltol] $transient]"
        set log [simulate $deck $log_file [expr {$reltol ne [lindex $tolerances end]}]]
        if {$log ne ""} {
            break
        }
        file rename -force $log_file [file join $folder transient_stalled_$reltol.log]
        puts stderr "$::bench: the transient stalled at reltol $reltol (see transient_stalled_$reltol.log)"
    }
    set stress [stress_figures $log $probes]
    dict set stress seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set stress reltol $reltol
    return $stress
}
