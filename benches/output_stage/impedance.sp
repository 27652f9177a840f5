* neebal output stage alone, differential output impedance at the pads

* supplies and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* bias through its own source impedance
.include $ROOT/cells/bias.spice
xbias ibias vcb vcasc ibg ibo ibd vcc 0 bias
rdac ibd 0 10k

* gain-stage collectors as Thevenin sources in rppd
* 200 ohm at VCC - 0.3 V, the gain stage's load and level at balance (1.5 mA into 200 ohm)
xrtp vcc gp 0 rppd w=6u l=5.7u
xrbp gp 0 0 rppd w=1u l=6.2u
xrtn vcc gn 0 rppd w=6u l=5.7u
xrbn gn 0 0 rppd w=1u l=6.2u

xdut gp gn outp outn ibo vcc 0 output_stage

* load and output pads
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

* differential test current into the outputs
itest outn outp dc 0 ac 1

.control
set num_threads=1
save v(outp) v(outn) v(gp) v(gn)
op
let level = v(gp)
echo "source_level_v = $&level"
ac dec 40 10e6 800e6

* the 100 ohm load is taken back out, so the pads stay on the stage's side
let zin = v(outp) - v(outn)
let zout = zin * 100 / (100 - zin)
let zmag = mag(zout)
meas ac zlow min zmag
meas ac zhigh max zmag
let zfar = zhigh
if 100 - zlow > zhigh - 100
  let zfar = zlow
end
echo "zout_ohm = $&zfar"
echo "zout_min_ohm = $&zlow"
echo "zout_max_ohm = $&zhigh"
.endc
.end
