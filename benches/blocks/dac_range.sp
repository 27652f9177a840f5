* neebal dac current into its output at the codes that bound the search
.param dacn_level = 0.85

vcc vcc 0 {vdd}
vlevel level 0 {vdd}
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
op
let current = i(vout) * 1e6
set zero = "$&current"
let high = v(level)
set highlevel = "$&high"
foreach bit vb6 vb5 vb4 vb3 vb2 vb1 vb0
  alter $bit dc = $highlevel
end
op
let current = i(vout) * 1e6
set full = "$&current"
alter vhalf dc = $highlevel
op
let current = i(vout) * 1e6
set full_half = "$&current"
alter vhalf dc = 0
foreach bit vb5 vb4 vb3 vb2 vb1 vb0
  alter $bit dc = 0
end
op
let current = i(vout) * 1e6
set mid = "$&current"
let gain_error_pct = 100 * (($zero - $full) / 127 - 1)
echo "code0_ua = $zero"
echo "code64_ua = $mid"
echo "code127_ua = $full"
echo "code127_half_ua = $full_half"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
