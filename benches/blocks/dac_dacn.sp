* neebal dac sink against dacn at code 127 with the half step

vcc vcc 0 {vdd}
ibias vcc ibias 100u
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
xdac b6 b5 b4 b3 b2 b1 b0 half en dacn ibd vcc 0 dac
ven en 0 {vdd}
vb6 b6 0 {vdd}
vb5 b5 0 {vdd}
vb4 b4 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}
vhalf half 0 {vdd}
vdacn dacn 0 1.1

.control
set num_threads=1
save i(vdacn) v(ibd) v(xdac.cfix) v(xdac.dfix) v(xdac.vb6)

* output conductance of the sinks and the fixed source, from two high levels
alter vdacn dc = 1.1
op
let sink = -i(vdacn) * 1e6
set high = "$&sink"
alter vdacn dc = 0.8
op
let sink = -i(vdacn) * 1e6
let slope = ($high - sink) / 0.3
set slope = "$&slope"
echo "sink_1v1_ua = $high"
echo "slope_ua_per_v = $slope"

* the loss is the sink's fall below that straight line, the sinks' saturation alone
foreach millivolts 460 420 400
  alter vdacn dc = $millivolts * 1e-3
  op
  let lost = $high - $slope * (1.1 - $millivolts * 1e-3) + i(vdacn) * 1e6
  echo "lost_{$millivolts}mv_ua = $&lost"
end

* bit 6, the fixed copy and its cascode at the receiver's lowest dacn
alter vdacn dc = 0.46
op
let bitbc = v(xdac.vb6) - 0.46
let fixedbc = v(ibd) - v(xdac.cfix)
let vds = v(xdac.dfix) - v(xdac.cfix)
let collector = v(xdac.cfix)
echo "bc_bit6_v = $&bitbc"
echo "bc_fixed_v = $&fixedbc"
echo "vds_cascode_v = $&vds"
echo "cfix_v = $&collector"

* the fixed copy with the dac off
alter ven dc = 0
op
let collector = v(xdac.cfix)
echo "cfix_off_v = $&collector"
.endc
.end
