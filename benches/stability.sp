* neebal loop gain of the input stage and its dummy, each loop broken between FB and IN

* supplies and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* photodiode pair
ipa vcc pa 200u
cpa vcc pa 50f
rpa pa in 5
ipb pb 0 200u
cpb pb 0 50f
rpb in pb 5
cpad1 in 0 150f
cpad2 in 0 150f

* probes
* a zero-volt source carries the voltage test and a current source at the same node the current test
vsig in fb dc 0 ac 0
isig 0 in dc 0 ac 0
vdum inr fbr dc 0 ac 0
idum 0 inr dc 0 ac 0

* receiver at code 64
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
xcore in fb inr fbr dacn gp gn vcb vcasc ibg vcc 0 core
xout gp gn outp outn ibo vcc 0 output_stage
xdac b6 b5 b4 b3 b2 b1 b0 half en dacn ibd vcc 0 dac
vb6 b6 0 {vdd}
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
ven en 0 {vdd}
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
xcmp outp outn 0 q qb vcc 0 comparator

.control
set num_threads=1
save v(in) v(fb) i(vsig) v(inr) v(fbr) i(vdum)

* voltage and current tests on both loops
alter vsig acmag = 1
alter vdum acmag = 1
ac dec 40 1e6 100e9
alter vsig acmag = 0
alter vdum acmag = 0
alter isig acmag = 1
alter idum acmag = 1
ac dec 40 1e6 100e9

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(fb) / ac1.v(in)
let ti = ac2.i(vsig) / (1 - ac2.i(vsig))
let loop = (tv * ti - 1) / (tv + ti + 2)
let tvr = -ac1.v(fbr) / ac1.v(inr)
let tir = ac2.i(vdum) / (1 - ac2.i(vdum))
let loopr = (tvr * tir - 1) / (tvr + tir + 2)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
let gainr = db(loopr)
let phaser = 180 / pi * cph(loopr)
let f = ac2.frequency
meas ac t0 find gain at=1e6
meas ac fc when gain=0 fall=1
meas ac pc find phase at=fc
meas ac fcr when gainr=0 fall=1
meas ac pcr find phaser at=fcr
let pm = 180 + pc
let pmr = 180 + pcr
echo "phase_margin_deg = $&pm"
echo "phase_margin_deg = $&pmr"
.endc
.end
