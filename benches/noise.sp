* neebal input-referred noise current, 1 MHz to 800 MHz

* imbalance that the code cancels
.param imbalance = {(code - 64) * 1u}

* supplies and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* photodiode pair
ipa vcc pa dc {200u + imbalance / 2} ac 1
cpa vcc pa 50f
rpa pa in 5
ipb pb 0 dc {200u - imbalance / 2}
cpb pb 0 50f
rpb in pb 5
cpad1 in 0 150f
cpad2 in 0 150f

* receiver
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
xcore in in inr inr dacn gp gn vcb vcasc ibg step vcc 0 core
vstep step 0 0
xout gp gn outp outn ibo vcc 0 output_stage
xdac b6 b5 b4 b3 b2 b1 b0 half en dacn ibd vcc 0 dac
vb6 b6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
vb5 b5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vb4 b4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vb3 b3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vb2 b2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb0 b0 0 {vdd * (code - 2 * floor(code / 2))}
vhalf half 0 0
ven en 0 {vdd}

* comparator idle on the output pins
xcmp outp outn 0 q qb vcc 0 comparator

* load and output pads
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

.control
set num_threads=1
op
let offset = (v(outp) - v(outn)) * 1e3
let level = v(vcc)
set supply = "$&level"
echo "output_offset_mv = $&offset"
noise v(outp, outn) ipa dec 40 1e6 800e6
wrdata input_noise.dat noise1.inoise_spectrum
setplot noise2
let total = inoise_total * 1e9
echo "in_rms_na = $&total"

* lower step, STEP high
alter vstep dc = $supply
noise v(outp, outn) ipa dec 40 1e6 800e6
wrdata input_noise_low.dat noise3.inoise_spectrum
setplot noise4
let total = inoise_total * 1e9
echo "in_rms_low_na = $&total"
.endc
.end
