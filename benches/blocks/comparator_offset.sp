comparator input offset by bisection

.param vcm=1.3 vd=0

* supplies ramp from zero, so no dc operating point is needed
Vcc vcc 0 pwl(0 0 0.1u {vdd})
Vddl vddl 0 pwl(0 0 0.1u {vddl})

* one decision, the clock rises at 0.3 us
Vclk clk_src 0 pwl(0 0 0.3u 0 0.302u {vddl})
Rclk clk_src clk_log 1k
Xclk clk_log clk vddl vcc 0 upshift

* receiver outputs, 50 ohm back-terminated into 100 ohm differential with pads
* the divider halves the source difference, so vd is the difference at the pins
Vp src_p 0 {vcm+vd}
Vn src_n 0 {vcm-vd}
Rp src_p inp 50
Rn src_n inn 50
Rload inp inn 100
Cpad_p inp 0 150f
Cpad_n inn 0 150f

Xdut inp inn clk q qb vcc 0 comparator

* next stage
Xdown q cmp vddl 0 downshift
Xlogic cmp_log cmp vddl 0 sg13g2_buf_1

* tight tolerances, because trials within microvolts of the threshold stopped with
* 'timestep too small' during regeneration at reltol 1e-4
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
save v(q) v(vcc)

* each trial restarts from the ramp and keeps the sample's mismatch
let low = -10m
let high = 10m
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 0.5n 0.7u 0 2n uic
  meas tran q_end find v(q) at=0.69u
  meas tran vcc_end find v(vcc) at=0.69u
  if q_end > vcc_end / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc

.end
