* neebal input-stage and dac fixed-source bias at balance and at 64 uA net input either way

* supplies and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* photodiode pair, net input set below
ipa vcc pa dc 200u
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
save in inr vcb ibd outp outn xcore.x xcore.xr xcore.xf xcore.xsig.c1 xcore.xdum.c1
+ xcore.xgain.cp xcore.xgain.cn xdac.cfix xdac.efix0
set names = ( balance minus64 plus64 )
let k = 0

* net input current into IN
foreach net 0 -64e-6 64e-6
  let k = k + 1
  alter ipa dc = 200e-6 + $net / 2
  alter ipb dc = 200e-6 - $net / 2
  op

  * forward base-collector bias, the larger of the signal and dummy stages
  let q1 = v(in) - v(xcore.xsig.c1)
  let q1dummy = v(inr) - v(xcore.xdum.c1)
  if q1dummy > q1
    let q1 = q1dummy
  end
  let cascode = v(vcb) - v(xcore.x)
  let cascodedummy = v(vcb) - v(xcore.xr)
  if cascodedummy > cascode
    let cascode = cascodedummy
  end
  let vcecascode = v(xcore.x) - v(xcore.xsig.c1)
  let vcecascodedummy = v(xcore.xr) - v(xcore.xdum.c1)
  if vcecascodedummy < vcecascode
    let vcecascode = vcecascodedummy
  end
  let pair = v(xcore.x) - v(xcore.xgain.cp)
  let pairreference = v(xcore.xf) - v(xcore.xgain.cn)
  if pairreference > pair
    let pair = pairreference
  end
  let output = (v(outp) - v(outn)) * 1e3
  echo "bc_q1_v_$names[$&k] = $&q1"
  echo "bc_cascode_v_$names[$&k] = $&cascode"
  echo "vce_cascode_v_$names[$&k] = $&vcecascode"
  echo "bc_gain_pair_v_$names[$&k] = $&pair"
  echo "output_mv_$names[$&k] = $&output"
end

* dac fixed-source copy and its cascode, which the net input does not move
* the copy's emitters have no names in the extracted dac, so its base-collector bias stands for its headroom
save ibd xdac.cfix xdac.dfix
op
let fixedbc = v(ibd) - v(xdac.cfix)
let cascodevds = v(xdac.dfix) - v(xdac.cfix)
echo "bc_dac_fixed_v = $&fixedbc"
echo "vds_dac_cascode_v = $&cascodevds"

* thin-oxide devices of the gain stage with IBIAS present and absent
* xmt1, xmt2, xmtd and xmtr have source and bulk on VSS and their gates on IBG
save ibg xcore.xgain.ep xcore.xgain.en xcore.xgain.tr
setplot const
set states = ( ibias no_ibias )
let state = 0
let vdsmax = 0
let vgsmax = 0
let vgdmax = 0
foreach reference 100e-6 0
  let state = state + 1
  let vdsmax = 0
  let vgsmax = 0
  let vgdmax = 0
  alter ibias dc = $reference
  foreach net 0 -64e-6 64e-6
    alter ipa dc = 200e-6 + $net / 2
    alter ipb dc = 200e-6 - $net / 2
    op
    let drain = vector(4)
    let drain[0] = v(xcore.xgain.ep)
    let drain[1] = v(xcore.xgain.en)
    let drain[2] = v(ibg)
    let drain[3] = v(xcore.xgain.tr)
    let vds = vecmax(abs(drain))
    let vgs = abs(v(ibg))
    let vgd = vecmax(abs(v(ibg) - drain))
    if vds > vdsmax
      let vdsmax = vds
    end
    if vgs > vgsmax
      let vgsmax = vgs
    end
    if vgd > vgdmax
      let vgdmax = vgd
    end
  end
  echo "lv_vds_v_$states[$&state] = $&vdsmax"
  echo "lv_vgs_v_$states[$&state] = $&vgsmax"
  echo "lv_vgd_v_$states[$&state] = $&vgdmax"
end
.endc
.end
