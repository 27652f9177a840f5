* neebal start-up from a supply ramp, logic held in reset
.include $ROOT/cells/neebal.spice
.include $ROOT/benches/cosim.inc

* supplies ramped from zero, VCC first
vcc vcc 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 0.5u 0 1.5u {vddl})
ibias vcc ibias pwl(0 0 1u 100u)

* logic inputs through 100 ohm
vclk clk_source 0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 100
vrst rst_n 0 0
vcal cal 0 0

* photodiode pair at balance
vpd vpd 0 {vdd}
ipa vpd pa 200u
cpa vpd pa 50f
rpa pa in 5
ipb pb 0 200u
cpb pb 0 50f
rpb in pb 5
cpad1 in 0 150f
cpad2 in 0 150f

xrx in outp outn ibias code6 code5 code4 code3 code2 code1 code0 half en cmpclk cmp step vcc vddl 0 neebal
vstep step 0 0
xlogic clk rst_n cal cmp code6 code5 code4 code3 code2 code1 code0 half en cmpclk done vddl 0 cal_cosim
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

.control
set num_threads=1
save i(vcc) i(vddl) v(outp) v(outn)
option klu
* gear, because the trapezoidal rule stalled at ff_hot at 0.975 us in the bias block's vcb diode
option method=gear
tran 10n 20u 0 10n
let common = (v(outp) + v(outn)) / 2
let supply = -i(vcc)
let logic = -i(vddl)

* last time each signal lies outside 1% of its mean over the final 2 us
meas tran common_final avg common from=18u to=20u
meas tran supply_final avg supply from=18u to=20u
meas tran logic_final avg logic from=18u to=20u
let common_out = time * (abs(common - common_final) gt 0.01 * abs(common_final))
let supply_out = time * (abs(supply - supply_final) gt 0.01 * abs(supply_final))
let logic_out = time * (abs(logic - logic_final) gt 0.01 * abs(logic_final))
let settle = vecmax(common_out)
if vecmax(supply_out) > settle
  let settle = vecmax(supply_out)
end
if vecmax(logic_out) > settle
  let settle = vecmax(logic_out)
end
let settle_us = settle * 1e6
let common_us = vecmax(common_out) * 1e6
let supply_us = vecmax(supply_out) * 1e6
let logic_us = vecmax(logic_out) * 1e6
echo "settle_us = $&settle_us"
echo "settle_common_us = $&common_us"
echo "settle_supply_us = $&supply_us"
echo "settle_logic_us = $&logic_us"
.endc
.end
