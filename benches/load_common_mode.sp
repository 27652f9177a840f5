* neebal common-mode current drawn by the load from the outputs

* supplies and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* photodiode pair on their own rail, net input set below
vpd vpd 0 {vdd}
ipa vpd pa dc 200u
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

* load split at its centre, which draws the swept current, 1 mA per volt of vdraw, or is tied to ground below
rloadp outp centre 50
rloadn centre outn 50
gdraw centre 0 draw 0 1m
vdraw draw 0 dc 0
rcentre centre 0 1g
cpadp outp 0 150f
cpadn outn 0 150f

.control
set num_threads=1
save outp outn centre gp gn xout.vcf xout.ep xout.en xout.sp xout.sn
set names = ( balance minus64 plus64 )
let k = 0

* the followers' base-collector bias and the VCE of followers and sinks against the drawn current
foreach net 0 -64e-6 64e-6
  let k = k + 1
  alter ipa dc = 200e-6 + $net / 2
  alter ipb dc = 200e-6 - $net / 2
  dc vdraw 0 30 0.1
  let bcp = v(gp) - v(xout.vcf)
  let bcn = v(gn) - v(xout.vcf)
  let bc = bcp * (bcp ge bcn) + bcn * (bcp lt bcn)
  let vcep = v(xout.vcf) - v(xout.ep)
  let vcen = v(xout.vcf) - v(xout.en)
  let sinkp = v(xout.ep) - v(xout.sp)
  let sinkn = v(xout.en) - v(xout.sn)
  meas dc cm_limit_ma_$names[$&k] when bc=0.3 rise=1
  let bcidle = bc[0]
  let vcefollower = vecmax(vcep)
  if vecmax(vcen) > vcefollower
    let vcefollower = vecmax(vcen)
  end
  let vcesink = vecmax(sinkp)
  if vecmax(sinkn) > vcesink
    let vcesink = vecmax(sinkn)
  end
  echo "bc_follower_v_$names[$&k] = $&bcidle"
  echo "vce_follower_v_$names[$&k] = $&vcefollower"
  echo "vce_sink_v_$names[$&k] = $&vcesink"
end

* a load whose centre is tied to ground through 50 ohm, at balance
alter ipa dc = 200e-6
alter ipb dc = 200e-6
alter rcentre = 50
alter vdraw dc = 0
op
let grounded = v(centre) / 50 * 1e3
let bcgrounded = v(gp) - v(xout.vcf)
if v(gn) - v(xout.vcf) > bcgrounded
  let bcgrounded = v(gn) - v(xout.vcf)
end
echo "cm_grounded_centre_ma = $&grounded"
echo "bc_follower_v_grounded_centre = $&bcgrounded"
.endc
.end
