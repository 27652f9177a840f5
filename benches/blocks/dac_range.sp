* neebal dac current into its output at the codes that bound the search
.param dacn_level = 0.85

vcc vcc 0 {vdd}
ibias vcc ibias 100u
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
xdac b6 b5 b4 b3 b2 b1 b0 half en dacn ibd vcc 0 dac
vout dacn 0 {dacn_level}
ven en 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0

.control
set num_threads=1
save i(vout) v(vcc)
op
let supply = v(vcc)
set highlevel = "$&supply"

* current at each code, half step off and on
foreach code 0 3 4 64 71 72 123 124 127
  let rest = $code
  foreach bit 6 5 4 3 2 1 0
    let weight = 2 ^ $bit
    let level = floor(rest / weight)
    let rest = rest - level * weight
    alter vb$bit dc = $&level * $highlevel
  end
  alter vhalf dc = 0
  op
  let current = i(vout) * 1e6
  set off$code = "$&current"
  alter vhalf dc = $highlevel
  op
  let current = i(vout) * 1e6
  set on$code = "$&current"
end

* figures
let step4 = $on3 - $on4
let step72 = $on71 - $on72
let step124 = $on123 - $on124
let gain_error_pct = 100 * (($off0 - $off127) / 127 - 1)
echo "code0_ua = $off0"
echo "code0_half_ua = $on0"
echo "code4_half_ua = $on4"
echo "code64_ua = $off64"
echo "code72_half_ua = $on72"
echo "code124_half_ua = $on124"
echo "code127_ua = $off127"
echo "code127_half_ua = $on127"
echo "step4_ua = $&step4"
echo "step72_ua = $&step72"
echo "step124_ua = $&step124"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
