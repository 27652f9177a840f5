* neebal dac current into r_inj at the codes that bound the search

vcc vcc 0 {vdd}
ibias vcc ibias 100u
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
xdac b6 b5 b4 b3 b2 b1 b0 half en dacn ibd vcc 0 dac
ven en 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0

* r_inj into a copy of q1
* eight diode-connected units at about q1's current hold the input at its own VBE
vsense dacn injection 0
xrinj input injection 0 rppd w=1u l=17.0u
xrq1 vcc input 0 rppd w=4u l=11.5u
xq1a input input 0 0 npn13G2 Nx=1
xq1b input input 0 0 npn13G2 Nx=1
xq1c input input 0 0 npn13G2 Nx=1
xq1d input input 0 0 npn13G2 Nx=1
xq1e input input 0 0 npn13G2 Nx=1
xq1f input input 0 0 npn13G2 Nx=1
xq1g input input 0 0 npn13G2 Nx=1
xq1h input input 0 0 npn13G2 Nx=1

.control
set num_threads=1
save i(vsense) v(vcc) v(input) v(dacn) v(xdac.vb6)
op
let supply = v(vcc)
set highlevel = "$&supply"

* current at each code, half step off and on
foreach code 0 3 4 63 64 71 72 123 124 127
  let rest = $code
  foreach bit 6 5 4 3 2 1 0
    let weight = 2 ^ $bit
    let level = floor(rest / weight)
    let rest = rest - level * weight
    alter vb$bit dc = $&level * $highlevel
  end
  alter vhalf dc = 0
  op
  let current = i(vsense) * 1e6
  set off$code = "$&current"
  alter vhalf dc = $highlevel
  op
  let current = i(vsense) * 1e6
  set on$code = "$&current"
  let level = v(dacn)
  set dacn$code = "$&level"
  let junction = v(xdac.vb6) - v(dacn)
  set bc$code = "$&junction"
end

* figures
* the design step is IBD, 21/16 of IBIAS, shared by 128 sink units
let design = 100 * 21 / 16 / 128
let step = ($off0 - $off127) / 127
let step4 = $on3 - $on4
let step64 = $on63 - $on64
let step72 = $on71 - $on72
let step124 = $on123 - $on124
let gain_error_pct = 100 * (step / design - 1)
let margin_plus = -$on127 - 60
let margin_minus = $on0 - 60
echo "code0_ua = $off0"
echo "code0_half_ua = $on0"
echo "code4_half_ua = $on4"
echo "code64_ua = $off64"
echo "code72_half_ua = $on72"
echo "code124_half_ua = $on124"
echo "code127_ua = $off127"
echo "code127_half_ua = $on127"
echo "step4_ua = $&step4"
echo "step64_ua = $&step64"
echo "step72_ua = $&step72"
echo "step124_ua = $&step124"
echo "step_ua = $&step"
echo "gain_error_pct = $&gain_error_pct"
echo "margin_plus60_ua = $&margin_plus"
echo "margin_minus60_ua = $&margin_minus"
echo "dacn_code0_v = $dacn0"
echo "dacn_code127_v = $dacn127"
echo "bc_bit6_code127_v = $bc127"
.endc
.end
