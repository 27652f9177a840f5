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
ipa vpd pa dc {200u + 5.9999999999999995e-5 / 2} ac 1
cpa vpd pa 50f
rpa pa board_in 5
ipb pb board {200u - 5.9999999999999995e-5 / 2}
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

* fringe
ifringe 0 in sin(0 5e-6 100e6 11.5e-6)
vmark mark 0 pwl(0 0 1.150000e-05 0 1.150050e-05 1m 1.150100e-05 0 1.150150e-05 1m 1.150200e-05 0 1.150250e-05 1m 1.150300e-05 0 1.150350e-05 1m 1.150400e-05 0 1.150450e-05 1m 1.150500e-05 0 1.150550e-05 1m 1.150600e-05 0 1.150650e-05 1m 1.150700e-05 0 1.150750e-05 1m 1.150800e-05 0 1.150850e-05 1m 1.150900e-05 0 1.150950e-05 1m 1.151000e-05 0 1.151050e-05 1m 1.151100e-05 0 1.151150e-05 1m 1.151200e-05 0 1.151250e-05 1m 1.151300e-05 0 1.151350e-05 1m 1.151400e-05 0 1.151450e-05 1m 1.151500e-05 0 1.151550e-05 1m 1.151600e-05 0 1.151650e-05 1m 1.151700e-05 0 1.151750e-05 1m 1.151800e-05 0 1.151850e-05 1m 1.151900e-05 0 1.151950e-05 1m 1.152000e-05 0 1.152050e-05 1m 1.152100e-05 0 1.152150e-05 1m 1.152200e-05 0 1.152250e-05 1m 1.152300e-05 0 1.152350e-05 1m 1.152400e-05 0 1.152450e-05 1m 1.152500e-05 0 1.152550e-05 1m 1.152600e-05 0 1.152650e-05 1m 1.152700e-05 0 1.152750e-05 1m 1.152800e-05 0 1.152850e-05 1m 1.152900e-05 0 1.152950e-05 1m 1.153000e-05 0 1.153050e-05 1m 1.153100e-05 0 1.153150e-05 1m 1.153200e-05 0 1.153250e-05 1m 1.153300e-05 0 1.153350e-05 1m 1.153400e-05 0 1.153450e-05 1m 1.153500e-05 0 1.153550e-05 1m 1.153600e-05 0 1.153650e-05 1m 1.153700e-05 0 1.153750e-05 1m 1.153800e-05 0 1.153850e-05 1m 1.153900e-05 0 1.153950e-05 1m 1.154000e-05 0 1.154050e-05 1m 1.154100e-05 0 1.154150e-05 1m 1.154200e-05 0 1.154250e-05 1m 1.154300e-05 0 1.154350e-05 1m 1.154400e-05 0 1.154450e-05 1m 1.154500e-05 0 1.154550e-05 1m 1.154600e-05 0 1.154650e-05 1m 1.154700e-05 0 1.154750e-05 1m 1.154800e-05 0 1.154850e-05 1m 1.154900e-05 0 1.154950e-05 1m 1.155000e-05 0 1.155050e-05 1m 1.155100e-05 0 1.155150e-05 1m 1.155200e-05 0 1.155250e-05 1m 1.155300e-05 0 1.155350e-05 1m 1.155400e-05 0 1.155450e-05 1m 1.155500e-05 0 1.155550e-05 1m 1.155600e-05 0 1.155650e-05 1m 1.155700e-05 0 1.155750e-05 1m 1.155800e-05 0 1.155850e-05 1m 1.155900e-05 0 1.155950e-05 1m 1.156000e-05 0 1.156050e-05 1m 1.156100e-05 0 1.156150e-05 1m 1.156200e-05 0 1.156250e-05 1m 1.156300e-05 0 1.156350e-05 1m 1.156400e-05 0 1.156450e-05 1m 1.156500e-05 0 1.156550e-05 1m 1.156600e-05 0 1.156650e-05 1m 1.156700e-05 0 1.156750e-05 1m 1.156800e-05 0 1.156850e-05 1m 1.156900e-05 0 1.156950e-05 1m 1.157000e-05 0 1.157050e-05 1m 1.157100e-05 0 1.157150e-05 1m 1.157200e-05 0 1.157250e-05 1m 1.157300e-05 0 1.157350e-05 1m 1.157400e-05 0 1.157450e-05 1m 1.157500e-05 0 1.157550e-05 1m 1.157600e-05 0 1.157650e-05 1m 1.157700e-05 0 1.157750e-05 1m 1.157800e-05 0 1.157850e-05 1m 1.157900e-05 0 1.157950e-05 1m 1.158000e-05 0 1.158050e-05 1m 1.158100e-05 0 1.158150e-05 1m 1.158200e-05 0 1.158250e-05 1m 1.158300e-05 0 1.158350e-05 1m 1.158400e-05 0 1.158450e-05 1m 1.158500e-05 0 1.158550e-05 1m 1.158600e-05 0 1.158650e-05 1m 1.158700e-05 0 1.158750e-05 1m 1.158800e-05 0 1.158850e-05 1m 1.158900e-05 0 1.158950e-05 1m 1.159000e-05 0 1.159050e-05 1m 1.159100e-05 0 1.159150e-05 1m 1.159200e-05 0 1.159250e-05 1m 1.159300e-05 0 1.159350e-05 1m 1.159400e-05 0 1.159450e-05 1m 1.159500e-05 0 1.159550e-05 1m 1.159600e-05 0 1.159650e-05 1m 1.159700e-05 0 1.159750e-05 1m 1.159800e-05 0 1.159850e-05 1m 1.159900e-05 0 1.159950e-05 1m 1.160000e-05 0 1.160050e-05 1m 1.160100e-05 0 1.160150e-05 1m 1.160200e-05 0 1.160250e-05 1m 1.160300e-05 0 1.160350e-05 1m 1.160400e-05 0 1.160450e-05 1m 1.160500e-05 0 1.160550e-05 1m 1.160600e-05 0 1.160650e-05 1m 1.160700e-05 0 1.160750e-05 1m 1.160800e-05 0 1.160850e-05 1m 1.160900e-05 0 1.160950e-05 1m 1.161000e-05 0)
rmark mark 0 1k

.control
set num_threads=1
option klu
option reltol=1e-3
tran 10n 1.161e-5 0 50n
set filetype=binary
write @FOLDER@/transient.raw v(outp) v(outn) v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
