* neebal_dual power from VCCA, VCCB and VDDL, clocks running after reset
.include $ROOT/cells/neebal.spice
.include $ROOT/cells/neebal_dual.spice
.include $ROOT/benches/cosim_dual.inc

* 0.2 ohm a pin, without the bond wires' inductance, as in the dual's other transients
* node 0 is channel A's die VSS, to which the logic's bridges refer
rvssa board 0 0.2
rvssb board vssb 0.2
rvcca board_vcca vcca 0.2
rvccb board_vccb vccb 0.2
rvddl board_vddl vddl 0.2
ribias board_ibias ibias 0.2
rina board_ina ina 0.2
rinb board_inb inb 0.2
routpa outpa board_outpa 0.2
routna outna board_outna 0.2
routpb outpb board_outpb 0.2
routnb outnb board_outnb 0.2

* board supplies and reference
vcca board_vcca board pwl(0 0 0.2u {vdd})
vccb board_vccb board pwl(0 0 0.2u {vdd})
vddl board_vddl board pwl(0 0 0.2u {vddl})
ibias board_vcca board_ibias pwl(0 0 0.2u 100u)

* clock, reset and start through 100 ohm
vclk clk_source 0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 1.2u 0 1.201u {vddl})
rrst rst_source rst_n 100
vcal cal_source 0 pwl(0 0 1.7u 0 1.701u {vddl})
rcal cal_source cal 100

* each channel's photodiode pair on its own rail, 7.5 uA apart
vpda pda board {vdd}
ipaa pda paa 203.75u
cpaa pda paa 50f
rpaa paa board_ina 5
ipba pba board 196.25u
cpba pba board 50f
rpba board_ina pba 5
cpada1 board_ina board 150f
cpada2 board_ina board 150f
vpdb pdb board {vdd}
ipab pdb pab 203.75u
cpab pdb pab 50f
rpab pab board_inb 5
ipbb pbb board 196.25u
cpbb pbb board 50f
rpbb board_inb pbb 5
cpadb1 board_inb board 150f
cpadb2 board_inb board 150f

* loads and output pads
rloada board_outpa board_outna 100
cpadpa board_outpa board 150f
cpadna board_outna board 150f
rloadb board_outpb board_outnb 100
cpadpb board_outpb board 150f
cpadnb board_outnb board 150f

xdual ina outpa outna inb outpb outnb ibias
+ codea6 codea5 codea4 codea3 codea2 codea1 codea0 halfa ena cmpclka cmpa
+ codeb6 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 halfb enb cmpclkb cmpb
+ step vcca 0 vccb vssb vddl neebal_dual
vstep step 0 0
xlogic clk rst_n cal cmpa cmpb
+ codea6 codea5 codea4 codea3 codea2 codea1 codea0 halfa ena cmpclka donea
+ codeb6 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 halfb enb cmpclkb doneb vddl 0 dual_cosim

.control
set num_threads=1
save i(vcca) i(vccb) i(vddl) v(board_vcca) v(board_vccb) v(board_vddl) v(board)
option klu
tran 10n 9u 0 10n
let analog = -i(vcca) * (v(board_vcca) - v(board)) - i(vccb) * (v(board_vccb) - v(board))
let logic = -i(vddl) * (v(board_vddl) - v(board))
meas tran analog_w avg analog from=3u to=9u
meas tran logic_w avg logic from=3u to=9u
let power_mw = (analog_w + logic_w) * 1e3
let logic_mw = logic_w * 1e3
echo "power_dual_mw = $&power_mw"
echo "logic_dual_mw = $&logic_mw"
.endc
.end
