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

proc differential {plot} {
    lmap p [raw::vector $plot v(outp)] n [raw::vector $plot v(outn)] {
        if {[llength $p] == 2} {
            list [expr {[lindex $p 0] - [lindex $n 0]}] [expr {[lindex $p 1] - [lindex $n 1]}]
        } else {
            expr {$p - $n}
        }
    }
}

# core and output stage: gain and poles, and the DC transfer for compression
set chain [run_deck chain [string map [list @FOLDER@ $folder] {
* supplies and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* photodiode pair and a swept input
ipa vcc pa dc 200u ac 1
cpa vcc pa 50f
rpa pa in 5
ipb pb 0 dc 200u
cpb pb 0 50f
rpb in pb 5
cpad1 in 0 150f
cpad2 in 0 150f
isweep 0 in dc 0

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
save v(outp) v(outn) v(in)
op
let level = v(in)
echo "input_level_v = $&level"
ac dec 40 1e3 20e9
set filetype=binary
write @FOLDER@/chain_ac.raw v(outp) v(outn)
dc isweep -150u 150u 1u
write @FOLDER@/chain_dc.raw v(outp) v(outn)
.endc
}]]
set input_level [figure $chain input_level_v]

set ac [raw::plot [raw::read [file join $folder chain_ac.raw]] AC*]
set fit [fit::biquad [raw::vector $ac frequency] [differential $ac] $reference_frequency]
set dc [raw::plot [raw::read [file join $folder chain_dc.raw]] DC*]
set compression [fit::compression [raw::vector $dc [lindex [dict get $dc names] 0]] [differential $dc] 1.0]

# the limit of the tanh that compresses by 1 dB where the transistors do, on average over both sides
set compression_current [expr {([dict get $compression low] + [dict get $compression high]) / 2}]
set saturation [expr {[dict get $fit gain] * $compression_current / [fit::tanh_argument 1.0]}]

# input-referred noise density, averaged over the band of the noise row
set noise [run_block noise benches/noise.sp ".param code = 64"]
set noise_density [expr {[figure $noise in_rms_na] * 1e-9 / sqrt(800e6 - 1e6)}]

# receiver offset with the dac disabled; the null current cancels it
set offset [run_block offset benches/blocks/offset_input.sp]
set input_offset [expr {-[figure $offset offset_ua] * 1e-6}]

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

# whole receiver at code 64, as integrated, at the reference frequency
set sources {}
foreach bit {6 5 4 3 2 1 0} {
    set level [expr {$bit == 6 ? "{vddl}" : 0}]
    lappend sources "vcode$bit code${bit}_source 0 $level" "rcode$bit code${bit}_source code$bit 100"
}
set receiver [run_deck receiver [string map [list @CIRCUIT@ [circuit $root $folder 0] @SOURCES@ [join $sources \n] \
    @FREQUENCY@ $reference_frequency] {
@CIRCUIT@

* supplies and reference
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ibias vcc ibias 100u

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
.endc
}]]
set receiver_zt [figure $receiver receiver_zt_ohm]
set receiver_half_step [figure $receiver receiver_half_step_a]

# parameter file
set parameters [list \
    transimpedance_ohm [dict get $fit gain] \
    natural_frequency_hz [dict get $fit natural_frequency] \
    quality [dict get $fit quality] \
    saturation_v $saturation \
    noise_density_a $noise_density \
    input_offset_a $input_offset \
    fixed_source_a $zero \
    half_step_a $half_step \
    comparator_offset_v $comparator_offset]
foreach bit {0 1 2 3 4 5 6} weight $weights {
    lappend parameters weight${bit}_a $weight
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
    foreach line [split [read_file $plant] \n] {
        if {$line eq "" || [string match "#*" $line]} continue
        lassign $line name committed
        if {![dict exists $parameters $name]} {
            fail "[file tail $plant] holds an unknown parameter $name"
        }
        set value [dict get $parameters $name]
        switch -- $name {
            input_offset_a { set error [expr {abs($value - $committed) / 0.1e-6}] }
            comparator_offset_v { set error [expr {abs($value - $committed) / 0.1e-3}] }
            default { set error [expr {abs($value / $committed - 1) / 0.01}] }
        }
        set drift [expr {max($drift, $error)}]
    }
    if {$drift > 1} {
        fail "[file tail $plant] no longer matches the cells ([format %.1f $drift] times its tolerance of 1%,\
            0.1 uA or 0.1 mV): run make model-parameters"
    }
} else {
    puts stderr "model: no plant of the logic testbench for corner $env(SIGNOFF_CORNER), so none was compared"
}

# model in Icarus: a small tone for the transimpedance, then the 5 uA fringe for its distortion
icarus_compile tone tone_tb [list [file join $root model neebal_model.sv] [file join $root benches model tone_tb.sv]]
proc tone {amplitude} {
    global folder parameter_file reference_frequency
    set path [file join $folder tone.dat]
    icarus_run tone [list +parameters=$parameter_file +output=$path +frequency=$reference_frequency \
        +amplitude=$amplitude +cycles=4]
    set time {}
    set output {}
    foreach line [split [read_file $path] \n] {
        if {$line eq ""} continue
        lassign $line t v
        lappend time $t
        lappend output $v
    }
    set harmonics {}
    foreach order {1 2 3} {
        lappend harmonics [measure::amplitude $time $output [expr {$order * $reference_frequency}] \
            [lindex $time 0] [lindex $time end]]
    }
    return $harmonics
}
set model_zt [expr {[lindex [tone 1e-6] 0] / 1e-6}]
lassign [tone $fringe_amplitude] first second third
set distortion [measure::db20 [expr {hypot($second, $third) / $first}]]

# figures
set error [expr {[measure::db20 $model_zt] - [measure::db20 $receiver_zt]}]
puts "zt_error_db = [format %.4f [expr {abs($error)}]]"
puts "model_zt_dbohm = [format %.3f [measure::db20 $model_zt]]"
puts "receiver_zt_dbohm = [format %.3f [measure::db20 $receiver_zt]]"
puts "natural_frequency_mhz = [format %.1f [expr {[dict get $fit natural_frequency] / 1e6}]]"
puts "quality = [format %.3f [dict get $fit quality]]"
puts "noise_density_pa = [format %.3f [expr {$noise_density * 1e12}]]"
puts "input_offset_ua = [format %.3f [expr {$input_offset * 1e6}]]"
puts "comparator_offset_mv = [format %.3f [expr {$comparator_offset * 1e3}]]"
puts "dac_full_scale_ua = [format %.3f [expr {($zero - [tcl::mathop::+ {*}$weights]) * 1e6}]]"
puts "dac_fixed_ua = [format %.3f [expr {$zero * 1e6}]]"
puts "compression_low_ua = [format %.2f [expr {[dict get $compression low] * 1e6}]]"
puts "compression_high_ua = [format %.2f [expr {[dict get $compression high] * 1e6}]]"
puts "fringe_distortion_db = [format %.1f $distortion]"
puts "half_step_ua = [format %.4f [expr {$half_step * 1e6}]]"
puts "receiver_half_step_ua = [format %.4f [expr {$receiver_half_step * 1e6}]]"
