up shifter with power sequencing

* vcc comes up with vddl absent, vddl follows, later vddl collapses while A is high
Vcc vcc 0 pwl(0 0 0.1u 0 1.1u {vdd})
Vddl vddl 0 pwl(0 0 3u 0 4u {vddl} 11u {vddl} 12u 0)
Vsense_cc vcc vcc_dut 0
Vsense_dl vddl vddl_dut 0

* input from a logic buffer on vddl
Vin a_src 0 pwl(0 0 6u 0 6.002u {vddl} 8u {vddl} 8.002u 0 10u 0 10.002u {vddl})
Xdrv a a_src vddl 0 sg13g2_buf_1

Xdut a y vddl_dut vcc_dut 0 upshift
Cload y 0 100f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(a) v(y) v(vcc) v(vddl) i(Vsense_cc) i(Vsense_dl)
tran 0.2n 13u 0 1n
meas tran vcc_level find v(vcc) at=5u
meas tran vddl_level find v(vddl) at=5u
let half = vcc_level / 2
let half_logic = vddl_level / 2

* Y while vddl is absent, during its ramp and after its collapse
meas tran y_absent max v(y) from=0 to=3u
meas tran y_ramp max v(y) from=3u to=5.9u
meas tran y_collapse find v(y) at=12.9u
echo "y_absent_max_v = $&y_absent"
echo "y_ramp_max_v = $&y_ramp"
echo "y_collapse_v = $&y_collapse"

* delay into 100 fF
meas tran a_rise when v(a)=$&half_logic rise=1
meas tran y_rise when v(y)=$&half rise=1
meas tran a_fall when v(a)=$&half_logic fall=1
meas tran y_fall when v(y)=$&half fall=1
let delay_rise_ns = (y_rise - a_rise) * 1e9
let delay_fall_ns = (y_fall - a_fall) * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* static current at both input levels
meas tran icc_low avg i(Vsense_cc) from=5.5u to=5.9u
meas tran icc_high avg i(Vsense_cc) from=7.5u to=7.9u
meas tran iddl_low avg i(Vsense_dl) from=5.5u to=5.9u
meas tran iddl_high avg i(Vsense_dl) from=7.5u to=7.9u
let icc_low_na = abs(icc_low) * 1e9
let icc_high_na = abs(icc_high) * 1e9
let iddl_low_na = abs(iddl_low) * 1e9
let iddl_high_na = abs(iddl_high) * 1e9
echo "icc_low_na = $&icc_low_na"
echo "icc_high_na = $&icc_high_na"
echo "iddl_low_na = $&iddl_low_na"
echo "iddl_high_na = $&iddl_high_na"
.endc

.end
