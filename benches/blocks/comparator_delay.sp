comparator decision delay at 2 mV overdrive

.param vcm=1.1

* supplies ramp from zero, so no dc operating point is needed
Vcc vcc 0 pwl(0 0 0.1u {vdd})
Vddl vddl 0 pwl(0 0 0.1u {vddl})
Vsense vcc vcc_cmp 0

* 1 MHz clock from a logic buffer through an up shifter
Vclk clk_src 0 pulse(0 {vddl} 0.5u 2n 2n 498n 1u)
Xbuf clk_log clk_src vddl 0 sg13g2_buf_1
Xclk clk_log clk vddl vcc 0 upshift

* receiver outputs, 50 ohm back-terminated into 100 ohm differential with pads
* the divider halves the source difference, so each source swings by the wanted pin difference
* pin difference per cycle: -0.4 V, +2 mV, +0.4 V, -2 mV
Vp src_p 0 pwl(0 {vcm-0.4} 1.2u {vcm-0.4} 1.21u {vcm+2m} 2.2u {vcm+2m} 2.21u {vcm+0.4} 3.2u {vcm+0.4} 3.21u {vcm-2m})
Vn src_n 0 pwl(0 {vcm+0.4} 1.2u {vcm+0.4} 1.21u {vcm-2m} 2.2u {vcm-2m} 2.21u {vcm-0.4} 3.2u {vcm-0.4} 3.21u {vcm+2m})
Rp src_p inp 50
Rn src_n inn 50
Rload inp inn 100
Cpad_p inp 0 150f
Cpad_n inn 0 150f

Xdut inp inn clk q qb vcc_cmp 0 comparator

* next stage
Xdown q cmp vddl 0 downshift
Xlogic cmp_log cmp vddl 0 sg13g2_buf_1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(clk) v(q) v(cmp) v(vcc) v(vddl) v(inp) v(inn) i(Vsense)
let delay_worst = 0
let cmp_worst = 0
let idle_worst = 0
let avg_worst = 0
let kick_worst = 0
foreach cm 1.1 1.6
  alterparam vcm = $cm
  reset
  tran 0.1n 4.2u 0 1n uic
  meas tran vcc_level find v(vcc) at=1u
  meas tran vddl_level find v(vddl) at=1u
  let half = vcc_level / 2
  let half_logic = vddl_level / 2

  * rise after -0.4 V, fall after +0.4 V
  meas tran start_rise when v(clk)=$&half rise=2
  meas tran q_rise when v(q)=$&half rise=1 from=1.4u
  meas tran cmp_rise when v(cmp)=$&half_logic rise=1 from=1.4u
  meas tran start_fall when v(clk)=$&half rise=4
  meas tran q_fall when v(q)=$&half fall=1 from=3.4u
  meas tran cmp_fall when v(cmp)=$&half_logic fall=1 from=3.4u
  let delay_worst = max(delay_worst, max(q_rise - start_rise, q_fall - start_fall))
  let cmp_worst = max(cmp_worst, max(cmp_rise - start_rise, cmp_fall - start_fall))

  * supply current idle and clocked
  meas tran icc_idle avg i(Vsense) from=0.3u to=0.45u
  meas tran icc_avg avg i(Vsense) from=1.2u to=2.2u
  let idle_worst = max(idle_worst, abs(icc_idle))
  let avg_worst = max(avg_worst, abs(icc_avg))

  * kickback at the pins around the +2 mV decision
  let pins = v(inp) - v(inn)
  meas tran pins_max max pins from=1.45u to=2.15u
  meas tran pins_min min pins from=1.45u to=2.15u
  let kick_worst = max(kick_worst, max(pins_max - 2m, 2m - pins_min))
end
let delay_ns = delay_worst * 1e9
let cmp_delay_ns = cmp_worst * 1e9
let icc_idle_na = idle_worst * 1e9
let icc_avg_ua = avg_worst * 1e6
let kick_uv = kick_worst * 1e6
echo "delay_ns = $&delay_ns"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "icc_idle_na = $&icc_idle_na"
echo "icc_avg_ua = $&icc_avg_ua"
echo "kick_uv = $&kick_uv"
.endc

.end
