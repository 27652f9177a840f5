down shifter into a logic buffer

Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
Vsense_dl vddl vddl_dut 0

* 0 to vcc edges from an up shifter, as the comparator output would give
Vin a_src 0 pwl(0 0 1u 0 1.002u {vddl} 3u {vddl} 3.002u 0)
Xdrv a_log a_src vddl 0 sg13g2_buf_1
Xup a_log a vddl vcc 0 upshift

Xdut a y vddl_dut 0 downshift
Xlogic z y vddl 0 sg13g2_buf_1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(a) v(y) i(Vsense_dl)
tran 0.2n 5u 0 1n
meas tran vcc_level find v(a) at=2.5u
meas tran vddl_level find v(y) at=2.5u
let half = vcc_level / 2
let half_logic = vddl_level / 2

* delay into one buffer input
meas tran a_rise when v(a)=$&half rise=1
meas tran y_rise when v(y)=$&half_logic rise=1
meas tran a_fall when v(a)=$&half fall=1
meas tran y_fall when v(y)=$&half_logic fall=1
let delay_rise_ns = (y_rise - a_rise) * 1e9
let delay_fall_ns = (y_fall - a_fall) * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* static current at both input levels
meas tran iddl_low avg i(Vsense_dl) from=0.5u to=0.9u
meas tran iddl_high avg i(Vsense_dl) from=2.5u to=2.9u
let iddl_low_na = abs(iddl_low) * 1e9
let iddl_high_na = abs(iddl_high) * 1e9
echo "iddl_low_na = $&iddl_low_na"
echo "iddl_high_na = $&iddl_high_na"
.endc

.end
