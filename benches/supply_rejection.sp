* neebal rejection of VCC ripple, differential at the 100 ohm load

* supplies and reference
vcc vcc 0 dc {vdd} ac 1
ibias vcc ibias 100u

* photodiode pair on their own rail, signal current into IN for the second run
vpd vpd 0 {vdd}
ipa vpd pa dc 200u ac 0
cpa vpd pa 50f
rpa pa in 5
ipb pb 0 dc 200u
cpb pb 0 50f
rpb in pb 5
cpad1 in 0 150f
cpad2 in 0 150f

* receiver at code 64
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
xcore in in inr inr dacn gp gn vcb vcasc ibg step vcc 0 core
vstep step 0 0
xout gp gn outp outn ibo vcc 0 output_stage
xdac b6 b5 b4 b3 b2 b1 b0 half en dacn ibd vcc 0 dac
rb6 vcc b6 1k
rb5 b5 0 1k
rb4 b4 0 1k
rb3 b3 0 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k
rhalf half 0 1k
ren vcc en 1k

* comparator idle on the output pins
xcmp outp outn 0 q qb vcc 0 comparator

* load and output pads
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

.control
set num_threads=1
save v(outp) v(outn)
ac dec 20 1k 1g
let supply = v(outp) - v(outn)
alter vcc acmag = 0
alter ipa acmag = 1
ac dec 20 1k 1g

* the ripple at the output over the transimpedance, in nA at the input per mV on VCC
let rejection = db(ac1.supply)
let referred = abs(ac1.supply) / abs(v(outp) - v(outn)) * 1e6
meas ac vcc_rejection_1khz_db find rejection at=1e3
meas ac vcc_rejection_10mhz_db find rejection at=10e6
meas ac vcc_rejection_100mhz_db find rejection at=100e6
meas ac vcc_input_1khz_na_per_mv find referred at=1e3
meas ac vcc_input_10mhz_na_per_mv find referred at=10e6
meas ac vcc_input_100mhz_na_per_mv find referred at=100e6
.endc
.end
