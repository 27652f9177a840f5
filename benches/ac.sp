* neebal small-signal transimpedance, differential at the 100 ohm load

* supplies and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* photodiode pair, signal current into IN
ipa vcc pa dc 200u ac 1
cpa vcc pa 50f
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
save v(outp) v(outn) v(vcc)
op
let level = v(vcc)
set supply = "$&level"

* upper step
ac dec 40 1k 20g
let zdb = db(v(outp) - v(outn))
wrdata transimpedance.dat zdb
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
echo "zt_dbohm = $&zt10"
echo "bw_mhz = $&bw"
echo "peaking_db = $&pk"
echo "flatness_db = $&flat"
set upper = "$&zt10"

* lower step, STEP high
alter vstep dc = $supply
ac dec 40 1k 20g
let zdb = db(v(outp) - v(outn))
wrdata transimpedance_low.dat zdb
meas ac zlow10 find zdb at=10e6
meas ac zlowmax max zdb from=1e3 to=20e9
meas ac flowlo min zdb from=10e3 to=100e6
meas ac flowhi max zdb from=10e3 to=100e6
let edge = zlow10 - 3
meas ac f3dblow when zdb=edge fall=1 from=10e6
let bw = f3dblow / 1e6
let pk = zlowmax - zlow10
let flat = flowhi - zlow10
if zlow10 - flowlo > flat
  let flat = zlow10 - flowlo
end
let step = $upper - zlow10
echo "zt_low_dbohm = $&zlow10"
echo "bw_low_mhz = $&bw"
echo "peaking_low_db = $&pk"
echo "flatness_low_db = $&flat"
echo "step_db = $&step"
.endc
.end
