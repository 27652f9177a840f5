* neebal power from both supplies, clock running after reset
.include $ROOT/cells/neebal.spice
.include $ROOT/benches/cosim.inc

* supplies and reference
vcc vcc 0 pwl(0 0 0.2u {vdd})
vddl vddl 0 pwl(0 0 0.2u {vddl})
ibias vcc ibias pwl(0 0 0.2u 100u)

* clock, reset and start through 100 ohm
vclk clk_source 0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 1.2u 0 1.201u {vddl})
rrst rst_source rst_n 100
vcal cal_source 0 pwl(0 0 1.7u 0 1.701u {vddl})
rcal cal_source cal 100

* photodiode pair on their own rail, 7.5 uA apart
vpd vpd 0 {vdd}
ipa vpd pa 203.75u
cpa vpd pa 50f
rpa pa in 5
ipb pb 0 196.25u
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
save i(vcc) i(vddl) v(vcc) v(vddl)
option klu
tran 10n 9u 0 10n
let analog = -i(vcc) * v(vcc)
let logic = -i(vddl) * v(vddl)
meas tran analog_w avg analog from=3u to=9u
meas tran logic_w avg logic from=3u to=9u
let power_mw = (analog_w + logic_w) * 1e3
let logic_mw = logic_w * 1e3
echo "power_mw = $&power_mw"
echo "logic_mw = $&logic_mw"
.endc
.end
