* neebal core alone, loop gain of the input stage and its dummy, each loop broken between FB and IN

* supplies and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* bias through its own source impedances: the bias block's cascode lines and mirrors
.include $ROOT/cells/bias.spice
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
rdac ibd 0 10k

* photodiode pair
ipa vcc pa 200u
cpa vcc pa 50f
rpa pa in 5
ipb pb 0 200u
cpb pb 0 50f
rpb in pb 5
cpad1 in 0 150f
cpad2 in 0 150f

* the dac at mid-scale sources as much as it sinks, so DACN sees its output capacitance alone
cdac dacn 0 200f

* probes
* a zero-volt source carries the voltage test and a current source at the same node the current test
vsig in fb dc 0 ac 0
isig 0 in dc 0 ac 0
vdum inr fbr dc 0 ac 0
idum 0 inr dc 0 ac 0

xdut in fb inr fbr dacn gp gn vcb vcasc ibg vcc 0 core

* outputs loaded by the followers, the back-termination and the load
.include $ROOT/cells/output_stage.spice
xout gp gn outp outn ibo vcc 0 output_stage
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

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
