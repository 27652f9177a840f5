* calibration
.include @FOLDER@/header.spice
.include @FOLDER@/netlist.spice


.include @ROOT@/cells/neebal.spice

* photodiode pair on their own rail
vpd vpd 0 {vdd}
ipa vpd pa dc {200u + -5.9999999999999995e-5 / 2} ac 1
cpa vpd pa 50f
rpa pa in 5
ipb pb 0 {200u - -5.9999999999999995e-5 / 2}
cpb pb 0 50f
rpb in pb 5
cpad1 in 0 150f
cpad2 in 0 150f

* load and output pads
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

* step select
vstep step_source 0 0
rstep step_source step 100

* receiver
xrx in outp outn ibias code6 code5 code4 code3 code2 code1 code0 half en cmpclk cmp step vcc vddl 0 neebal

.include @FOLDER@/cosim.inc


* supplies, VCC first, then VDDL, then the bias reference
vcc vcc 0 pwl(0 0 0.1u 0 0.6u {vdd})
vddl vddl 0 pwl(0 0 0.8u 0 1.0u {vddl})
ibias vcc ibias pwl(0 0 1.2u 0 1.4u 100u)


* clock, reset and start through 100 ohm with 1 ns edges
vclk clk_source 0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 1.45e-6 0 1.4510000000000002e-6 {vddl})
rrst rst_source rst_n 100
vcal cal_source 0 pwl(0 0 1.46e-6 0 1.461e-6 {vddl})
rcal cal_source cal 100

xlogic clk rst_n cal cmp code6 code5 code4 code3 code2 code1 code0 half en cmpclk done vddl 0 cal_cosim

.control
set num_threads=1
option klu
tran 10n 1.15e-5 0 50n
set filetype=binary
write @FOLDER@/transient.raw v(outp) v(outn) v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
