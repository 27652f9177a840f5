# real-number model: block runs at this corner, its parameter file, and the model against the whole receiver
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root meas]
package require neebal::meas
set bench model
source [file join $root benches bench.tcl]

require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {ngspice iverilog vvp}
set folder [file normalize $env(SIGNOFF_DIR)]
set header "* model block runs\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
set reference_frequency 10e6
set fringe_amplitude 5e-6
set large_fringe 40e-6

# noise record of the model for the comparison with .noise: the depth profile's length, at a step whose
# Nyquist frequency is twice the depth profile's
set noise_interval 0.25
set noise_samples 32768
set bands {{1e6 800e6} {122070.3125 1e9}}

# the block testbenches may write files of their own, so they run in this folder
cd $folder

proc run_deck {name body} {
    global folder header
    write_file [file join $folder $name.sp] "$header$body\n.end\n"
    return [simulate [file join $folder $name.sp] [file join $folder $name.log]]
}

# a block testbench of the project, run as it stands on this corner's cells
proc run_block {name path {parameters ""}} {
    global root
    set lines [split [read_file [file join $root $path]] \n]
    return [run_deck $name "$parameters\n[join [lrange $lines 1 end] \n]"]
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value] || ![measure::IsNumber $value]} {
        fail "$name was not printed"
    }
    return $value
}

# amplitudes of the first three harmonics over whole periods from T0 to T1
proc harmonics {time output t0 t1} {
    global reference_frequency
    lmap order {1 2 3} {
        measure::amplitude $time $output [expr {$order * $reference_frequency}] $t0 $t1
    }
}

proc differential {plot} {
    lmap p [raw::vector $plot v(outp)] n [raw::vector $plot v(outn)] {
        if {[llength $p] == 2} {
            list [expr {[lindex $p 0] - [lindex $n 0]}] [expr {[lindex $p 1] - [lindex $n 1]}]
        } else {
            expr {$p - $n}
        }
    }
}

# core and output stage at both steps: gain and poles, the DC transfer for the limiter, and at STEP low
# a short transient of the large fringe for its harmonics
# the circuit is reset after the transient, because a DC sweep that follows it in the same session finds
# a second operating point of both input stages
set chain [run_deck chain [string map [list @FOLDER@ $folder @FREQUENCY@ $reference_frequency \
    @AMPLITUDE@ $large_fringe @STEP@ [expr {0.005 / $reference_frequency}] \
    @SETTLE@ [expr {0.9 / $reference_frequency}] @STOP@ [expr {3.0 / $reference_frequency}]] {
* supplies and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* photodiode pair, a swept input and the large fringe
ipa vcc pa dc 200u ac 1
cpa vcc pa 50f
rpa pa in 5
ipb pb 0 dc 200u
cpb pb 0 50f
rpb in pb 5
cpad1 in 0 150f
cpad2 in 0 150f
isweep 0 in dc 0
ifringe 0 in dc 0 sin(0 @AMPLITUDE@ @FREQUENCY@)

* core and output stage
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
xcore in in inr inr dacn gp gn vcb vcasc ibg step vcc 0 core
vstep step 0 0
xout gp gn outp outn ibo vcc 0 output_stage

* load and output pads
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(in) v(vcc)
op
let level = v(in)
let supply = v(vcc)
echo "input_level_v = $&level"
set supply = "$&supply"
tran @STEP@ @STOP@ @SETTLE@ @STEP@
write @FOLDER@/chain_tran.raw v(outp) v(outn)
reset
ac dec 40 1e3 20e9
write @FOLDER@/chain_ac.raw v(outp) v(outn)
dc isweep -300u 300u 1u
write @FOLDER@/chain_dc.raw v(outp) v(outn)

* lower step, STEP high
alter vstep dc = $supply
ac dec 40 1e3 20e9
write @FOLDER@/chain_ac_low.raw v(outp) v(outn)
dc isweep -300u 300u 1u
write @FOLDER@/chain_dc_low.raw v(outp) v(outn)
.endc
}]]
set input_level [figure $chain input_level_v]

foreach index {0 1} suffix {"" _low} {
    set ac [raw::plot [raw::read [file join $folder chain_ac$suffix.raw]] AC*]
    set fits($index) [fit::biquad [raw::vector $ac frequency] [differential $ac] $reference_frequency]
    set dc [raw::plot [raw::read [file join $folder chain_dc$suffix.raw]] DC*]
    set limiters($index) [fit::limiter [raw::vector $dc [lindex [dict get $dc names] 0]] [differential $dc]]
}

# harmonics of the large fringe on the transistors, over the last two periods
set tran [raw::plot [raw::read [file join $folder chain_tran.raw]] TRAN*]
set transistor_harmonics [harmonics [raw::vector $tran time] [differential $tran] \
    [expr {1.0 / $reference_frequency}] [expr {3.0 / $reference_frequency}]]

# input noise of the receiver at code 64 from 10 kHz to 6 GHz at both steps, fitted as white noise with
# a flicker corner and a rising term; the output noise is kept for the comparison with the model
set noise [run_deck noise [string map [list @FOLDER@ $folder] {
* supplies and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* photodiode pair
ipa vcc pa dc 200u ac 1
cpa vcc pa 50f
rpa pa in 5
ipb pb 0 dc 200u
cpb pb 0 50f
rpb in pb 5
cpad1 in 0 150f
cpad2 in 0 150f

* receiver at code 64
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
xcore in in inr inr dacn gp gn vcb vcasc ibg step vcc 0 core
vstep step 0 0
xout gp gn outp outn ibo vcc 0 output_stage
xdac b6 b5 b4 b3 b2 b1 b0 half en dacn ibd vcc 0 dac
vb6 b6 0 {vdd}
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
ven en 0 {vdd}

* comparator idle on the output pins
xcmp outp outn 0 q qb vcc 0 comparator

* load and output pads
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

.control
set num_threads=1
set filetype=binary
op
let level = v(vcc)
set supply = "$&level"
noise v(outp, outn) ipa dec 20 1e4 6e9
setplot noise1
write @FOLDER@/noise.raw inoise_spectrum onoise_spectrum

* lower step, STEP high
alter vstep dc = $supply
noise v(outp, outn) ipa dec 20 1e4 6e9
setplot noise3
write @FOLDER@/noise_low.raw inoise_spectrum onoise_spectrum
.endc
}]]
foreach index {0 1} suffix {"" _low} {
    set spectrum [raw::plot [raw::read [file join $folder noise$suffix.raw]] *noise*]
    set frequencies [raw::real [raw::vector $spectrum frequency]]
    set input_density [raw::real [raw::vector $spectrum inoise_spectrum]]
    set noise_fits($index) [fit::noise_shape $frequencies $input_density]
    set output_noise($index) [list $frequencies [raw::real [raw::vector $spectrum onoise_spectrum]]]
    set input_rms($index) [expr {sqrt([measure::band_power $frequencies $input_density 1e6 800e6])}]
}

# receiver offset with the dac disabled at both steps; the null current cancels it
set offset [run_block offset benches/blocks/offset_input.sp]
set input_offsets [list [expr {-[figure $offset offset_ua] * 1e-6}] [expr {-[figure $offset offset_low_ua] * 1e-6}]]

# comparator offset at its pins
set comparator [run_block comparator benches/blocks/comparator_offset.sp]
set comparator_offset [expr {[figure $comparator offset_mv] * 1e-3}]

# dac: all bits low, then each bit alone, then the half step, through R_inj from the input's own level
# the figures are echoed after the last op, because ngspice's convergence notes on stderr can split
# a line of the buffered stdout in the shared log
set states {}
set echoes {}
foreach bit {6 5 4 3 2 1 0} {
    lappend states "alter vb$bit dc = \$supply" "op" "let current = i(vsense) * 1e6" \
        "set bit$bit = \"\$&current\"" "alter vb$bit dc = 0"
    lappend echoes "echo \"bit${bit}_ua = \$bit$bit\""
}
set dac [run_deck dac [string map [list @LEVEL@ $input_level @STATES@ [join $states \n] @ECHOES@ [join $echoes \n]] {
vcc vcc 0 {vdd}
ibias vcc ibias 100u
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
xdac b6 b5 b4 b3 b2 b1 b0 half en dacn ibd vcc 0 dac
vsense dacn injection 0
xrinj input injection 0 rppd w=1u l=17.0u
vinput input 0 @LEVEL@
ven en 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0

.control
set num_threads=1
save i(vsense) v(vcc)
op
let level = v(vcc)
set supply = "$&level"
let current = i(vsense) * 1e6
set zero = "$&current"
@STATES@
alter vhalf dc = $supply
op
let current = i(vsense) * 1e6
set half = "$&current"
echo "zero_ua = $zero"
@ECHOES@
echo "half_ua = $half"
.endc
}]]
set zero [expr {[figure $dac zero_ua] * 1e-6}]
set weights {}
foreach bit {0 1 2 3 4 5 6} {
    lappend weights [expr {$zero - [figure $dac bit${bit}_ua] * 1e-6}]
}
set half_step [expr {$zero - [figure $dac half_ua] * 1e-6}]

# whole receiver at code 64, as integrated, at the reference frequency at both steps
set sources {}
foreach bit {6 5 4 3 2 1 0} {
    set level [expr {$bit == 6 ? "{vddl}" : 0}]
    lappend sources "vcode$bit code${bit}_source 0 $level" "rcode$bit code${bit}_source code$bit 100"
}
set receiver [run_deck receiver [string map [list @CIRCUIT@ [circuit $root $folder 0] @SOURCES@ [join $sources \n] \
    @FREQUENCY@ $reference_frequency] {
@CIRCUIT@

* supplies and reference
vcc board_vcc board {vdd}
vddl board_vddl board {vddl}
ibias board_vcc ibias 100u

* logic held at code 64 with EN high, HALF low and the comparator idle
@SOURCES@
vhalf half 0 0
ven en_source 0 {vddl}
ren en_source en 100
vcmpclk cmpclk 0 0

.control
set num_threads=1
save v(outp) v(outn) v(vddl)
ac lin 1 @FREQUENCY@ @FREQUENCY@
let zt = mag(v(outp) - v(outn))
echo "receiver_zt_ohm = $&zt"
set zt_value = "$&zt"
op
let low = v(outp) - v(outn)
let logic = v(vddl)
set half_low = "$&low"
set logic_level = "$&logic"
alter vhalf dc = $logic_level
op
let step = ($half_low - (v(outp) - v(outn))) / $zt_value
echo "receiver_half_step_a = $&step"

* lower step, STEP high
alter vhalf dc = 0
alter vstep dc = $logic_level
ac lin 1 @FREQUENCY@ @FREQUENCY@
let zt = mag(v(outp) - v(outn))
echo "receiver_zt_low_ohm = $&zt"
.endc
}]]
set receiver_zt [list [figure $receiver receiver_zt_ohm] [figure $receiver receiver_zt_low_ohm]]
set receiver_half_step [figure $receiver receiver_half_step_a]

# parameter file
set parameters [list fixed_source_a $zero half_step_a $half_step comparator_offset_v $comparator_offset]
foreach bit {0 1 2 3 4 5 6} weight $weights {
    lappend parameters weight${bit}_a $weight
}
foreach index {0 1} suffix {"" _low} {
    set limiter $limiters($index)
    lappend parameters \
        transimpedance${suffix}_ohm [dict get $fits($index) gain] \
        natural_frequency${suffix}_hz [dict get $fits($index) natural_frequency] \
        quality$suffix [dict get $fits($index) quality] \
        limit_in${suffix}_a [dict get $limiter high limit] \
        limit_out${suffix}_a [dict get $limiter low limit] \
        sharpness_in$suffix [dict get $limiter high sharpness] \
        sharpness_out$suffix [dict get $limiter low sharpness] \
        noise_white${suffix}_a [dict get $noise_fits($index) white] \
        noise_flicker${suffix}_hz [dict get $noise_fits($index) flicker] \
        noise_rising${suffix}_hz [dict get $noise_fits($index) rising] \
        noise_shelf$suffix [dict get $noise_fits($index) shelf] \
        noise_shelf_corner${suffix}_hz [dict get $noise_fits($index) corner] \
        input_offset${suffix}_a [lindex $input_offsets $index]
}
set text "# neebal model parameters at $env(SIGNOFF_CORNER), from the block runs of benches/model.tcl\n"
foreach {name value} $parameters {
    append text [format "%s %.9g\n" $name $value]
}
set parameter_file [file join $folder model.par]
write_file $parameter_file $text

# the logic testbench's plant for this corner, made by make model-parameters, must still describe the cells
set plant [file join $root tests cases model_$env(SIGNOFF_CORNER).par]
if {[file exists $plant]} {
    set drift 0.0
    set read {}
    foreach line [split [read_file $plant] \n] {
        if {$line eq "" || [string match "#*" $line]} continue
        if {[llength $line] != 2 || ![measure::IsNumber [lindex $line 1]]} {
            fail "[file tail $plant] holds an unreadable line '$line'"
        }
        lassign $line name committed
        if {![dict exists $parameters $name]} {
            fail "[file tail $plant] holds an unknown parameter $name"
        }
        lappend read $name
        set value [dict get $parameters $name]
        switch -glob -- $name {
            input_offset* { set error [expr {abs($value - $committed) / 0.1e-6}] }
            comparator_offset_v { set error [expr {abs($value - $committed) / 0.1e-3}] }
            default { set error [expr {abs($value / $committed - 1) / 0.01}] }
        }
        set drift [expr {max($drift, $error)}]
    }
    foreach name [dict keys $parameters] {
        if {$name ni $read} {
            fail "[file tail $plant] lacks $name: run make model-parameters"
        }
    }
    if {$drift > 1} {
        fail "[file tail $plant] no longer matches the cells ([format %.1f $drift] times its tolerance of 1%,\
            0.1 uA or 0.1 mV): run make model-parameters"
    }
} else {
    puts stderr "model: no plant of the logic testbench for corner $env(SIGNOFF_CORNER), so none was compared"
}

# model in Icarus: small tones for the transimpedance, the 5 uA fringe and the large one for their harmonics,
# and a noise record at each step
set model_source [file join $root model neebal_model.sv]
icarus_compile tone tone_tb [list $model_source [file join $root benches model tone_tb.sv]]
proc tone {amplitude step} {
    global folder parameter_file reference_frequency
    set path [file join $folder tone.dat]
    icarus_run tone [list +parameters=$parameter_file +output=$path +frequency=$reference_frequency \
        +amplitude=$amplitude +cycles=4 +step=$step]
    set time {}
    set output {}
    foreach line [split [read_file $path] \n] {
        if {$line eq ""} continue
        lassign $line t v
        lappend time $t
        lappend output $v
    }
    return [harmonics $time $output [lindex $time 0] [lindex $time end]]
}
set model_zt [list [expr {[lindex [tone 1e-6 0] 0] / 1e-6}] [expr {[lindex [tone 1e-6 1] 0] / 1e-6}]]
lassign [tone $fringe_amplitude 0] first second third
set distortion [measure::db20 [expr {hypot($second, $third) / $first}]]
set model_harmonics [tone $large_fringe 0]

icarus_compile noise noise_tb [list $model_source [file join $root benches model noise_tb.sv]] \
    [list -Pnoise_tb.TIME_STEP=$noise_interval]
foreach index {0 1} {
    set path [file join $folder noise_record_$index.dat]
    icarus_run noise [list +parameters=$parameter_file +output=$path +samples=$noise_samples +step=$index]
    set values [split [string trim [read_file $path]] \n]
    if {[llength $values] != $noise_samples} {
        fail "the model's noise record holds [llength $values] samples, not $noise_samples"
    }

    # the output's mean is the residual at code 64, not noise, and the window would leak it into the first bin
    measure::Numbers "noise record" $values
    set mean [expr {[tcl::mathop::+ {*}$values] / double($noise_samples)}]
    set values [lmap value $values {expr {$value - $mean}}]
    set densities [spectrum::densities $values [expr {$noise_interval * 1e-9}]]
    set resolution [expr {1e9 / ($noise_interval * $noise_samples)}]
    lassign $output_noise($index) frequencies output_density
    set errors {}
    foreach band $bands {
        lassign $band low high
        lappend errors [expr {10 * log10([spectrum::band_power $densities $resolution $low $high] /
                                         [measure::band_power $frequencies $output_density $low $high])}]
    }
    set noise_errors($index) $errors
}

# figures
foreach index {0 1} suffix {"" _low} {
    set error [expr {[measure::db20 [lindex $model_zt $index]] - [measure::db20 [lindex $receiver_zt $index]]}]
    puts "zt_error${suffix}_db = [format %.4f [expr {abs($error)}]]"
}
foreach index {0 1} suffix {"" _low} {
    puts "model_zt${suffix}_dbohm = [format %.3f [measure::db20 [lindex $model_zt $index]]]"
    puts "receiver_zt${suffix}_dbohm = [format %.3f [measure::db20 [lindex $receiver_zt $index]]]"
    puts "natural_frequency${suffix}_mhz = [format %.1f [expr {[dict get $fits($index) natural_frequency] / 1e6}]]"
    puts "quality$suffix = [format %.3f [dict get $fits($index) quality]]"
}

# the lower step must take 1.8 times the current of the upper one on both sides, so the ratio is printed
# once a side
foreach side {low high} {
    puts "compression_ratio = [format %.3f [expr {[dict get $limiters(1) $side compression] /
                                                  [dict get $limiters(0) $side compression]}]]"
}
puts "compression_low_ua = [format %.2f [expr {[dict get $limiters(0) low compression] * 1e6}]]"
puts "compression_high_ua = [format %.2f [expr {[dict get $limiters(0) high compression] * 1e6}]]"
puts "compression_low_out_ua = [format %.2f [expr {[dict get $limiters(1) low compression] * 1e6}]]"
puts "compression_low_in_ua = [format %.2f [expr {[dict get $limiters(1) high compression] * 1e6}]]"
foreach index {0 1} suffix {"" _low} {
    puts "sharpness_out$suffix = [format %.3f [dict get $limiters($index) low sharpness]]"
    puts "sharpness_in$suffix = [format %.3f [dict get $limiters($index) high sharpness]]"
}
foreach name {transistor model} values [list $transistor_harmonics $model_harmonics] {
    lassign $values first second third
    puts "hd2_${name}_dbc = [format %.1f [measure::db20 [expr {$second / $first}]]]"
    puts "hd3_${name}_dbc = [format %.1f [measure::db20 [expr {$third / $first}]]]"
}
puts "fringe_distortion_db = [format %.1f $distortion]"

puts "noise_density_pa = [format %.3f [expr {$input_rms(0) / sqrt(800e6 - 1e6) * 1e12}]]"
foreach index {0 1} suffix {"" _low} {
    puts "noise_in_rms${suffix}_na = [format %.2f [expr {$input_rms($index) * 1e9}]]"
    puts "noise_white${suffix}_pa = [format %.3f [expr {[dict get $noise_fits($index) white] * 1e12}]]"
    puts "noise_flicker${suffix}_mhz = [format %.3f [expr {[dict get $noise_fits($index) flicker] / 1e6}]]"
    puts "noise_rising${suffix}_ghz = [format %.3f [expr {[dict get $noise_fits($index) rising] / 1e9}]]"
    puts "noise_shelf$suffix = [format %.3f [dict get $noise_fits($index) shelf]]"
    puts "noise_shelf_corner${suffix}_mhz = [format %.3f [expr {[dict get $noise_fits($index) corner] / 1e6}]]"
    lassign $noise_errors($index) in_band record
    puts "noise_error${suffix}_db = [format %.2f $in_band]"
    puts "noise_error_record${suffix}_db = [format %.2f $record]"
}
foreach index {0 1} suffix {"" _low} {
    puts "input_offset${suffix}_ua = [format %.3f [expr {[lindex $input_offsets $index] * 1e6}]]"
}
puts "comparator_offset_mv = [format %.3f [expr {$comparator_offset * 1e3}]]"
puts "dac_full_scale_ua = [format %.3f [expr {($zero - [tcl::mathop::+ {*}$weights]) * 1e6}]]"
puts "dac_fixed_ua = [format %.3f [expr {$zero * 1e6}]]"
puts "half_step_ua = [format %.4f [expr {$half_step * 1e6}]]"
puts "receiver_half_step_ua = [format %.4f [expr {$receiver_half_step * 1e6}]]"
