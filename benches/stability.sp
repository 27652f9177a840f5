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
xcore in fb inr fbr dacn gp gn vcb vcasc ibg step vcc 0 core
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
ven en 0 {vdd}
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
xcmp outp outn 0 q qb vcc 0 comparator

.control
set num_threads=1
save v(in) v(fb) i(vsig) v(inr) v(fbr) i(vdum) v(vcc)
op
let level = v(vcc)
set supply = "$&level"

* voltage and current tests on both loops, in the upper step and then with STEP high
foreach stepped 0 1
  if $stepped = 1
    alter vstep dc = $supply
  end
  alter isig acmag = 0
  alter idum acmag = 0
  alter vsig acmag = 1
  alter vdum acmag = 1
  ac dec 40 1e6 100e9
  alter vsig acmag = 0
  alter vdum acmag = 0
  alter isig acmag = 1
  alter idum acmag = 1
  ac dec 40 1e6 100e9
end

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
foreach pass 1 2
  if $pass = 1
    setplot ac2
    let tv = -ac1.v(fb) / ac1.v(in)
    let tvr = -ac1.v(fbr) / ac1.v(inr)
  else
    setplot ac4
    let tv = -ac3.v(fb) / ac3.v(in)
    let tvr = -ac3.v(fbr) / ac3.v(inr)
  end
  let ti = i(vsig) / (1 - i(vsig))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let tir = i(vdum) / (1 - i(vdum))
  let loopr = (tvr * tir - 1) / (tvr + tir + 2)
  let gain = db(loop)
  let phase = 180 / pi * cph(loop)
  let gainr = db(loopr)
  let phaser = 180 / pi * cph(loopr)
  meas ac t0 find gain at=1e6
  meas ac fc when gain=0 fall=1
  meas ac pc find phase at=fc
  meas ac fcr when gainr=0 fall=1
  meas ac pcr find phaser at=fcr
  let pm = 180 + pc
  let pmr = 180 + pcr
  if $pass = 1
    echo "phase_margin_deg = $&pm"
    echo "phase_margin_deg = $&pmr"
  else
    echo "phase_margin_low_deg = $&pm"
    echo "phase_margin_low_deg = $&pmr"
  end
end
.endc
.end
