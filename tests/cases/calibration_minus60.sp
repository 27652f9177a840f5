* calibration
.include @FOLDER@/header.spice
.include @FOLDER@/netlist.spice


.include @ROOT@/cells/neebal.spice

* package, 0.2 ohm a pin
rpin_vss 0 board 0.2
rpin_vcc board_vcc vcc 0.2
rpin_vddl board_vddl vddl 0.2
rpin_in board_in in 0.2
rpin_outp outp board_outp 0.2
rpin_outn outn board_outn 0.2

* photodiode pair with its pads on the board
vpd vpd board {vdd}
ipa vpd pa dc {200u + -5.9999999999999995e-5 / 2} ac 1
cpa vpd pa 50f
rpa pa board_in 5
ipb pb board {200u - -5.9999999999999995e-5 / 2}
cpb pb board 50f
rpb board_in pb 5
cpad1 board_in board 150f
cpad2 board_in board 150f

* load and its pads on the board
rload board_outp board_outn 100
cpadp board_outp board 150f
cpadn board_outn board 150f

* step select
vstep step_source 0 0
rstep step_source step 100

* receiver
xrx in outp outn ibias code6 code5 code4 code3 code2 code1 code0 half en cmpclk cmp step vcc vddl 0 neebal

.include @FOLDER@/cosim.inc


* supplies, VCC first, then VDDL, then the bias reference
vcc board_vcc board pwl(0 0 0.1u 0 0.6u {vdd})
vddl board_vddl board pwl(0 0 0.8u 0 1.0u {vddl})
ibias board_vcc ibias pwl(0 0 1.2u 0 1.4u 100u)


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
option reltol=1e-3
tran 10n 1.15e-5 0 50n
set filetype=binary
write @FOLDER@/transient.raw v(outp) v(outn) v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
