* neebal in its package, transimpedance and the die's supply impedance
.include $ROOT/cells/neebal.spice

* 1 nH and 0.2 ohm a pin
* node 0 stays the die's VSS, as in the testbenches with the logic's bridges, and board is the board's ground
lvss board bvss 1n
rvss bvss 0 0.2
lvcc board_vcc bvcc 1n
rvcc bvcc vcc 0.2
lvddl board_vddl bvddl 1n
rvddl bvddl vddl 0.2
lin board_in bin 1n
rin bin in 0.2
loutp outp boutp 1n
routp boutp board_outp 0.2
loutn outn boutn 1n
routn boutn board_outn 0.2

* board supplies and reference
vcc board_vcc board {vdd}
vddl board_vddl board {vddl}
ibias board_vcc ibias 100u

* photodiode pair with its pads on the board, signal current into IN
ipa board_vcc pa dc 200u ac 1
cpa board_vcc pa 50f
rpa pa board_in 5
ipb pb board dc 200u
cpb pb board 50f
rpb board_in pb 5
cpad1 board_in board 150f
cpad2 board_in board 150f

* load and output pads on the board
rload board_outp board_outn 100
cpadp board_outp board 150f
cpadn board_outn board 150f

* logic inputs from the die's own logic through 100 ohm, at CODE 64 with HALF and EN high
vlogic logic_high 0 {vddl}
rcode6 logic_high code6 100
rcode5 code5 0 100
rcode4 code4 0 100
rcode3 code3 0 100
rcode2 code2 0 100
rcode1 code1 0 100
rcode0 code0 0 100
rhalf logic_high half 100
ren logic_high en 100
rcmpclk cmpclk 0 100
rstep step 0 100

xrx in outp outn ibias code6 code5 code4 code3 code2 code1 code0 half en cmpclk cmp step vcc vddl 0 neebal

* test current from the die's VSS into its VCC, off for the transimpedance
izs 0 vcc dc 0 ac 0

.control
set num_threads=1
save v(board_outp) v(board_outn) v(vcc)

* transimpedance at the load on the board
ac dec 40 1k 20g
let zdb = db(v(board_outp) - v(board_outn))
wrdata transimpedance_package.dat zdb
meas ac zt10 find zdb at=10e6
meas ac zmax max zdb from=1e3 to=20e9
meas ac flo min zdb from=10e3 to=100e6
meas ac fhi max zdb from=10e3 to=100e6
let edge = zt10 - 3
meas ac f3db when zdb=edge fall=1 from=10e6
let bw = f3db / 1e6
let pk = zmax - zt10
let flat = fhi - zt10
if zt10 - flo > flat
  let flat = zt10 - flo
end
echo "zt_package_dbohm = $&zt10"
echo "bw_package_mhz = $&bw"
echo "peaking_package_db = $&pk"
echo "flatness_package_db = $&flat"

* supply impedance seen from the die, receiver biased
alter ipa acmag = 0
alter izs acmag = 1
ac dec 100 1meg 2g
let zs = mag(v(vcc))
wrdata supply_impedance.dat zs
meas ac supply_impedance_1mhz_ohm find zs at=1e6
meas ac supply_impedance_10mhz_ohm find zs at=10e6
meas ac supply_impedance_100mhz_ohm find zs at=100e6
meas ac supply_impedance_500mhz_ohm find zs at=500e6
meas ac supply_impedance_1ghz_ohm find zs at=1e9
meas ac supply_impedance_2ghz_ohm find zs at=2e9
let supply_impedance_max_ohm = vecmax(zs)
let supply_impedance_peak_mhz = vecmax((zs ge supply_impedance_max_ohm) * real(frequency)) / 1e6
echo "supply_impedance_max_ohm = $&supply_impedance_max_ohm"
echo "supply_impedance_peak_mhz = $&supply_impedance_peak_mhz"
.endc
.end
