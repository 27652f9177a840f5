* neebal input-referred offset with the dac disabled

* supplies and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* balanced photodiode pair and the nulling current
ipa vcc pa 200u
rpa pa in 5
ipb pb 0 200u
rpb in pb 5
inull 0 in dc 0

* receiver with the dac off
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
xcore in in inr inr dacn gp gn vcb vcasc ibg step vcc 0 core
vstep step 0 0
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
ven en 0 0

* comparator and load on the output pins
xcmp outp outn 0 q qb vcc 0 comparator
rload outp outn 100

.control
set num_threads=1
save v(outp) v(outn) v(xcore.x) v(xcore.xr) v(xcore.xf) v(vcc)

* null of the output
* the transfer is straight over a 1 uA step, so 1 uA gives the same null as 0.1 uA to 0.0001 uA
dc inull -20u 20u 1u
let out = v(outp) - v(outn)
meas dc null when out=0
let offset = null * 1e6
set offset = "$&offset"

* split at the reference node
* x and xr at zero input, and the input stage's transimpedance from one more point
op
let x = v(xcore.x)
let xr = v(xcore.xr)
let xf = v(xcore.xf)
set x0 = "$&x"
set xr0 = "$&xr"
set xf0 = "$&xf"
alter inull dc = 1u
op
let gain = ($x0 - v(xcore.x)) / 1e-6
let stage = ($x0 - $xr0) / gain * 1e6
let reference = ($xr0 - $xf0) / gain * 1e6
let rest = $offset - stage - reference
let kohm = gain / 1e3
echo "offset_ua = $offset"
echo "input_stage_ua = $&stage"
echo "reference_ua = $&reference"
echo "gain_stage_ua = $&rest"
echo "transimpedance_kohm = $&kohm"

* lower step, STEP high
let level = v(vcc)
alter vstep dc = $&level
alter inull dc = 0
dc inull -20u 20u 1u
let out = v(outp) - v(outn)
meas dc nulllow when out=0
let offset = nulllow * 1e6
echo "offset_low_ua = $&offset"
.endc
.end
