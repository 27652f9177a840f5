package require tcltest 2.5
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
set projectRoot [file dirname $testDirectory]
set caseDirectory [file join $testDirectory cases]

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temporaryRoot $env(TMPDIR)
} else {
    set temporaryRoot /tmp
}
set scratch [file join $temporaryRoot neebal-benches-[pid]-[clock clicks]]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# runs a command with some environment variables set, and then puts back the ones before
# note that unsetting the whole env array unlinks it from the process's environment for good,
# so each variable is restored on its own
proc with_environment {settings command} {
    set before {}
    foreach {name value} $settings {
        if {![dict exists $before $name]} {
            dict set before $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        }
        set ::env($name) $value
    }
    set status [catch {uplevel 1 $command} result options]
    dict for {name value} $before {
        if {[llength $value]} {
            set ::env($name) [lindex $value 0]
        } else {
            unset ::env($name)
        }
    }
    return -options $options $result
}

# a copy of the project's benches, cells and measurement package with no build folder
proc project_copy {name} {
    set root [file join $::scratch $name]
    file mkdir $root
    foreach folder {benches cells meas} {
        file copy [file join $::projectRoot $folder] [file join $root $folder]
    }
    file mkdir [file join $root run]
    return $root
}

proc with_image {root {name neebal_cal}} {
    file mkdir [file join $root build rtl]
    close [open [file join $root build rtl $name.vvp] w]
    return $root
}

# the calibration bench as signoff starts it, with a header and netlist that hold nothing
proc run_calibration {root {settings {}}} {
    set folder [file join $root run]
    foreach name {header.spice netlist.spice} {
        close [open [file join $folder $name] w]
    }
    set environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder netlist.spice] SIGNOFF_IMBALANCE_UA 60 SIGNOFF_VDDL 1.2]
    with_environment [concat $environment $settings] {
        set status [catch {exec [info nameofexecutable] [file join $root benches calibration.tcl] 2>@1} output]
    }
    return [list $status $output]
}

# a stand-in ngspice that prints one line and exits with the given status
proc stand_in_ngspice {name line status} {
    set bin [file join $::scratch $name bin]
    file mkdir $bin
    write_text [file join $bin ngspice] "#!/bin/sh\necho '$line'\nexit $status\n"
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}

# the same with the project's cells as the netlist and a stand-in ngspice that fails at once, so
# the bench writes its whole transient deck and stops; returns the deck without the stress probes,
# whose lines follow the cells, and with the folders replaced by @ROOT@ and @FOLDER@
proc transient_deck {root settings {script calibration.tcl}} {
    set folder [file join $root run]
    set bin [stand_in_ngspice [file tail $root] {Error: stand-in ngspice} 1]
    set cells {}
    foreach cell {bias core input_stage gain_stage dac output_stage comparator upshift downshift decoupling split} {
        lappend cells ".include $root/cells/$cell.spice"
    }
    lappend cells ".subckt sg13g2_buf_1 X A VDD VSS" "rbuffer A X 1" ".ends sg13g2_buf_1"
    write_text [file join $folder netlist.spice] "[join $cells \n]\n"
    close [open [file join $folder header.spice] w]
    set environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder netlist.spice] SIGNOFF_VDDL 1.2 PATH "$bin:$::env(PATH)"]
    with_environment [concat $environment $settings] {
        set status [catch {exec [info nameofexecutable] [file join $root benches $script] 2>@1} output]
    }
    if {!$status || ![regexp {ngspice failed on transient\.sp} $output]} {
        return -code error "the bench did not stop at the stand-in ngspice: $output"
    }
    set kept {}
    foreach line [split [read_text [file join $folder transient.sp]] \n] {
        if {![regexp {^(let v|echo "vce |echo "lv |save )} $line]} {
            lappend kept [string map [list $folder @FOLDER@ $root @ROOT@] $line]
        }
    }
    return [join $kept \n]
}

proc control_line {deck pattern} {
    regexp -line -- $pattern $deck line
    return $line
}

test calibration-without-image {the calibration bench fails at once when the logic's image is missing} -body {
    lassign [run_calibration [project_copy bare]] status output
    list $status [regexp {build/rtl/neebal_cal\.vvp is missing} $output]
} -result {1 1}

test calibration-with-image {with an image present the bench goes on to read its empty netlist} -body {
    lassign [run_calibration [with_image [project_copy built]]] status output
    list $status [regexp {neebal_cal\.vvp is missing} $output] [regexp {^netlist: .* unknown subcircuit} $output]
} -result {1 0 1}

test calibration-step-without-image {a lower-step run fails at once without the logic's image too} -body {
    lassign [run_calibration [project_copy bare_step] {SIGNOFF_STEP 1}] status output
    list $status [regexp {build/rtl/neebal_cal\.vvp is missing} $output]
} -result {1 1}

test calibration-step-not-a-number {a step setting that is not a number voids the run} -body {
    lassign [run_calibration [with_image [project_copy wrong_step]] {SIGNOFF_STEP high}] status output
    list $status [regexp {SIGNOFF_STEP} $output]
} -result {1 1}

# the decks of the locked rows' runs, recorded so that a change to the lower step's runs cannot move them
test calibration-deck-plus60 {without a step setting the +60 uA deck is the recorded one} -body {
    set deck [transient_deck [with_image [project_copy plus60]] {SIGNOFF_IMBALANCE_UA 60}]
    string equal $deck [read_text [file join $caseDirectory calibration_plus60.sp]]
} -result 1

test calibration-deck-minus60 {without a step setting the -60 uA deck is the recorded one} -body {
    set deck [transient_deck [with_image [project_copy minus60]] {SIGNOFF_IMBALANCE_UA -60}]
    string equal $deck [read_text [file join $caseDirectory calibration_minus60.sp]]
} -result 1

test calibration-deck-step-zero {step = 0 writes the same deck as no step setting} -body {
    set deck [transient_deck [with_image [project_copy step_zero]] {SIGNOFF_IMBALANCE_UA 60 SIGNOFF_STEP 0}]
    string equal $deck [read_text [file join $caseDirectory calibration_plus60.sp]]
} -result 1

test calibration-deck-step {a lower-step run raises STEP with VDDL, drops it after the first window and has no fringe} -body {
    set deck [transient_deck [with_image [project_copy step]] {SIGNOFF_IMBALANCE_UA 60 SIGNOFF_STEP 1 SIGNOFF_VDD 2.5}]
    list [control_line $deck {^vstep .*$}] [control_line $deck {^tran .*$}] \
        [regexp -line {^ifringe } $deck] [regexp -line {^vmark } $deck] \
        [control_line $deck {^vddl .*$}]
} -result [list {vstep step_source 0 pwl(0 0 0.8u 0 1.0u {vddl} 11.5u {vddl} 11.501u 0)} \
    {tran 10n 12.5e-6 0 50n} 0 0 {vddl board_vddl board pwl(0 0 0.8u 0 1.0u {vddl})}]

# the dual's bench as signoff starts it, with an empty header and netlist and both imbalances set
proc run_dual {root {settings {}}} {
    set folder [file join $root run]
    foreach name {header.spice netlist.spice} {
        close [open [file join $folder $name] w]
    }
    set environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder netlist.spice] SIGNOFF_IMBALANCE_A_UA 60 SIGNOFF_IMBALANCE_B_UA -60 \
        SIGNOFF_VDDL 1.2]
    with_environment [concat $environment $settings] {
        set status [catch {exec [info nameofexecutable] [file join $root benches dual_calibration.tcl] 2>@1} output]
    }
    return [list $status $output]
}

proc count_lines {deck pattern} {
    llength [regexp -all -line -inline -- $pattern $deck]
}

test dual-without-image {the dual bench fails at once when the dual logic's image is missing, even beside the single one's} -body {
    lassign [run_dual [with_image [project_copy dual_bare]]] status output
    list $status [regexp {build/rtl/neebal_dual_cal\.vvp is missing} $output]
} -result {1 1}

test dual-with-image {with the dual logic's image present the bench goes on to read its empty netlist} -body {
    lassign [run_dual [with_image [project_copy dual_built] neebal_dual_cal]] status output
    list $status [regexp {is missing} $output] [regexp {^netlist: .* unknown subcircuit} $output]
} -result {1 0 1}

test dual-imbalance-missing {a run without channel B's imbalance fails and names it} -body {
    set root [with_image [project_copy dual_no_b] neebal_dual_cal]
    lassign [run_dual $root {SIGNOFF_IMBALANCE_B_UA {}}] status output
    list $status [regexp {SIGNOFF_IMBALANCE_B_UA is not set} $output]
} -result {1 1}

test dual-imbalance-not-a-number {an imbalance that is not a number voids the run} -body {
    set root [with_image [project_copy dual_nan] neebal_dual_cal]
    lassign [run_dual $root {SIGNOFF_IMBALANCE_A_UA sixty}] status output
    list $status [regexp {SIGNOFF_IMBALANCE_A_UA is 'sixty', not a number} $output]
} -result {1 1}

test dual-deck {the dual's deck holds one neebal_dual and one dual_cosim, each channel with its own pins and imbalance, and the fringe on A} -body {
    set deck [transient_deck [with_image [project_copy dual] neebal_dual_cal] \
        {SIGNOFF_IMBALANCE_A_UA 60 SIGNOFF_IMBALANCE_B_UA -60} dual_calibration.tcl]
    list [count_lines $deck {^xdual }] [count_lines $deck {^\+ .* neebal_dual$}] \
        [count_lines $deck {dual_cosim$}] [count_lines $deck {cal_cosim$}] \
        [control_line $deck {^\.include @FOLDER@/cosim\S*$}] [count_lines $deck {^\.include @ROOT@/cells/neebal\S*\.spice$}] \
        [control_line $deck {^rpin_vss_a .*$}] [control_line $deck {^rpin_vss_b .*$}] \
        [control_line $deck {^\+ step .*$}] \
        [control_line $deck {^ipa_a .*$}] [control_line $deck {^ipa_b .*$}] \
        [control_line $deck {^ifringe .*$}] [control_line $deck {^tran .*$}]
} -result [list 1 1 1 0 {.include @FOLDER@/cosim_dual.inc} 2 \
    {rpin_vss_a 0 board 0.2} {rpin_vss_b vss_b board 0.2} {+ step vcc_a 0 vcc_b vss_b vddl neebal_dual} \
    {ipa_a vpd_a pa_a dc {200u + 5.9999999999999995e-5 / 2} ac 1} {ipa_b vpd_b pa_b dc {200u + -5.9999999999999995e-5 / 2} ac 1} \
    {ifringe 0 in_a sin(0 5e-6 100e6 11.5e-6)} {tran 10n 11.61e-6 0 50n}]

test dual-deck-probes {the dual's stress probes reach both channels' HBTs and thin-oxide MOS} -body {
    set root [with_image [project_copy dual_probes] neebal_dual_cal]
    transient_deck $root {SIGNOFF_IMBALANCE_A_UA 60 SIGNOFF_IMBALANCE_B_UA -60} dual_calibration.tcl
    set deck [read_text [file join $root run transient.sp]]
    set counts {}
    foreach channel {xa xb} {
        lappend counts [count_lines $deck "^echo \"vce xdual\\.$channel\\."] \
            [count_lines $deck "^echo \"lv analog xdual\\.$channel\\."]
    }
    list [expr {[lindex $counts 0] == [lindex $counts 2] && [lindex $counts 0] >= 20}] \
        [expr {[lindex $counts 1] == [lindex $counts 3] && [lindex $counts 1] > 0}]
} -result {1 1}

# a folder of make dual-corners with one run whose log holds the given figures
proc corners_folder {name figures} {
    set run [file join $::scratch $name corners spec dual_calibration ss_hot_imbalance_a_ua_60.0_imbalance_b_ua_-60.0]
    file mkdir $run
    set lines {}
    foreach {figure value} $figures {
        lappend lines "$figure = $value"
    }
    write_text [file join $run command.log] "[join $lines \n]\n"
    return [file join $::scratch $name]
}

proc run_corners {folder count} {
    set status [catch {exec [info nameofexecutable] [file join $::projectRoot benches dual_corners.tcl] $folder $count 2>@1} output]
    list $status $output
}

set corner_figures {final_code_a 123 final_code_b 5 residual_a_signed_ua -0.1866 residual_b_signed_ua -0.1366
    vce_max_v 1.3510 lv_max_v 0.8765 fringe_error_db 0.0025 time_points 3193 transient_cpu_s 202.3}

test dual-corners-summary {a complete run gives one row of the summary} -body {
    set folder [corners_folder corners_good $corner_figures]
    lassign [run_corners $folder 1] status output
    list $status [regexp -line {^\| ss_hot \| 60\.0 \| -60\.0 \| 123 \| 5 \| -0\.1866 \| -0\.1366 \| 1\.3510 \|} $output] \
        [regexp {Every figure is within its limit} [read_text [file join $folder summary.md]]]
} -result {0 1 1}

test dual-corners-missing-figure {a run without its fringe error fails the summary} -body {
    lassign [run_corners [corners_folder corners_missing [lrange $corner_figures 0 11]] 1] status output
    list $status [regexp {fringe_error_db is missing} $output]
} -result {1 1}

test dual-corners-missing-run {fewer runs than expected fail the summary} -body {
    lassign [run_corners [corners_folder corners_short $corner_figures] 6] status output
    list $status [regexp {1 runs found under .*, not 6} $output]
} -result {1 1}

test dual-corners-miss {a residual over 2 uA is counted as a miss and fails the summary} -body {
    set folder [corners_folder corners_miss [lreplace $corner_figures 7 7 2.0043]]
    lassign [run_corners $folder 1] status output
    list $status [regexp {One figure misses its limit} [read_text [file join $folder summary.md]]]
} -result {1 1}

# the procedures of the benches, in this interpreter
lappend auto_path [file join $projectRoot meas]
package require neebal::meas 1.0
set bench benches.test
source [file join $projectRoot benches bench.tcl]

test simulate-stall-retry {a run that stalls returns an empty log when the caller retries it} -body {
    set bin [stand_in_ngspice stall {doAnalyses: TRAN:  Timestep too small; time = 4e-06} 1]
    set folder [file join $scratch stall]
    write_text [file join $folder deck.sp] "* deck\n.end\n"
    with_environment [list PATH "$bin:$::env(PATH)"] {
        simulate [file join $folder deck.sp] [file join $folder deck.log] 1
    }
} -result {}

test simulate-clean-run {a clean run returns its log whether or not a stall may be retried} -body {
    set bin [stand_in_ngspice clean {vce xq 1.2} 0]
    set folder [file join $scratch clean]
    write_text [file join $folder deck.sp] "* deck\n.end\n"
    with_environment [list PATH "$bin:$::env(PATH)"] {
        string trim [simulate [file join $folder deck.sp] [file join $folder deck.log] 1]
    }
} -result {vce xq 1.2}

test core-step-line {the node on the core's STEP port, through a shifter with the pin's name in another case} -setup {
    set folder [file join $scratch step_line]
    file mkdir $folder
    set header "* title\n.subckt core IN STEP VCC\nxq VCC IN 0 npn13G2\n.ends core\n"
    append header ".subckt shift A Y\nrshift A Y 1k\n.ends shift\n"
    append header ".subckt top IN STEP VCC\nxs STEP step_hv shift\nxcore IN step_hv VCC core\n.ends top\n"
} -body {
    list [core_step_line $header "xrx in pin vcc top\n" $folder] \
        [core_step_line $header "xcore in pin vcc core\n" $folder]
} -result {xrx.step_hv pin}

test logic-dual-four-corners {the dual logic bench stops before synthesis when a corner's model parameters are missing} -setup {
    set root [project_copy dual_logic]
    foreach folder {rtl model} {
        file copy [file join $projectRoot $folder] [file join $root $folder]
    }
    file mkdir [file join $root tests cases]
    foreach corner {tt ss_hot ss_cold ff_cold} {
        file copy [file join $caseDirectory model_$corner.par] [file join $root tests cases]
    }
} -body {
    with_environment [list SIGNOFF_DIR [file join $root run]] {
        set status [catch {exec [info nameofexecutable] [file join $root benches logic_dual.tcl] 2>@1} output]
    }
    list $status [regexp {five corners in tests/cases, found 4\M} $output] [file exists [file join $root run synthesis.ys]]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
