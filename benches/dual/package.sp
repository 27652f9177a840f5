* neebal_dual in its package, each channel's transimpedance and noise, and crosstalk with 1 and 2 nH a pin
.include $ROOT/benches/dual/board.inc

.control
set num_threads=1
save v(board_outpa) v(board_outna) v(board_outpb) v(board_outnb)

* every analysis below repeats the operating point, whose plain newton attempt fails and takes about a
* quarter of its time, so each one goes straight to gmin stepping, and no operating point of its own
* is run for the logic level
option noopiter
let level = @vlogic[dc]
set logic = "$&level"

* signal on A
* the crosstalk rises to the top of the band, which a max over from-to can miss by a point, so the
* value at 800 MHz itself is taken too
ac dec 40 1k 20g
let z = db(v(board_outpa) - v(board_outna))
let crosstalk = db(v(board_outpb) - v(board_outnb)) - z
wrdata transimpedance_a.dat z
wrdata crosstalk_ab_1nh.dat crosstalk
meas ac zt10 find z at=10e6
meas ac zmax max z from=1e3 to=20e9
meas ac flo min z from=10e3 to=100e6
meas ac fhi max z from=10e3 to=100e6
let edge = zt10 - 3
meas ac f3db when z=edge fall=1 from=10e6
meas ac worst max crosstalk from=1e6 to=800e6
meas ac top find crosstalk at=800e6
if top > worst
  let worst = top
end
let bw = f3db / 1e6
let pk = zmax - zt10
let flat = fhi - zt10
if zt10 - flo > flat
  let flat = zt10 - flo
end
echo "zt_a_dbohm = $&zt10"
echo "bw_a_mhz = $&bw"
echo "peaking_a_db = $&pk"
echo "flatness_a_db = $&flat"
echo "crosstalk_ab_1nh_db = $&worst"
set highest = "$&worst"

* signal on B
alter ipaa acmag = 0
alter ipab acmag = 1
ac dec 40 1k 20g
let z = db(v(board_outpb) - v(board_outnb))
let crosstalk = db(v(board_outpa) - v(board_outna)) - z
wrdata transimpedance_b.dat z
wrdata crosstalk_ba_1nh.dat crosstalk
meas ac zt10 find z at=10e6
meas ac zmax max z from=1e3 to=20e9
meas ac flo min z from=10e3 to=100e6
meas ac fhi max z from=10e3 to=100e6
let edge = zt10 - 3
meas ac f3db when z=edge fall=1 from=10e6
meas ac worst max crosstalk from=1e6 to=800e6
meas ac top find crosstalk at=800e6
if top > worst
  let worst = top
end
let bw = f3db / 1e6
let pk = zmax - zt10
let flat = fhi - zt10
if zt10 - flo > flat
  let flat = zt10 - flo
end
echo "zt_b_dbohm = $&zt10"
echo "bw_b_mhz = $&bw"
echo "peaking_b_db = $&pk"
echo "flatness_b_db = $&flat"
echo "crosstalk_ba_1nh_db = $&worst"
if worst > $highest
  set highest = "$&worst"
end
echo "crosstalk_1nh_db = $highest"

* crosstalk with 2 nH in every pin
alter lvssa = 2n
alter lvssb = 2n
alter lvcca = 2n
alter lvccb = 2n
alter lvddl = 2n
alter libias = 2n
alter lina = 2n
alter linb = 2n
alter loutpa = 2n
alter loutna = 2n
alter loutpb = 2n
alter loutnb = 2n
alter ipaa acmag = 1
alter ipab acmag = 0
ac dec 40 1e6 1e9
let crosstalk = db(v(board_outpb) - v(board_outnb)) - db(v(board_outpa) - v(board_outna))
wrdata crosstalk_ab_2nh.dat crosstalk
meas ac worst max crosstalk from=1e6 to=800e6
meas ac top find crosstalk at=800e6
if top > worst
  let worst = top
end
echo "crosstalk_ab_2nh_db = $&worst"
set highest = "$&worst"
alter ipaa acmag = 0
alter ipab acmag = 1
ac dec 40 1e6 1e9
let crosstalk = db(v(board_outpa) - v(board_outna)) - db(v(board_outpb) - v(board_outnb))
wrdata crosstalk_ba_2nh.dat crosstalk
meas ac worst max crosstalk from=1e6 to=800e6
meas ac top find crosstalk at=800e6
if top > worst
  let worst = top
end
echo "crosstalk_ba_2nh_db = $&worst"
if worst > $highest
  set highest = "$&worst"
end
echo "crosstalk_2nh_db = $highest"

* back to 1 nH for the noise
alter lvssa = 1n
alter lvssb = 1n
alter lvcca = 1n
alter lvccb = 1n
alter lvddl = 1n
alter libias = 1n
alter lina = 1n
alter linb = 1n
alter loutpa = 1n
alter loutna = 1n
alter loutpb = 1n
alter loutnb = 1n

* input noise of each channel at CODE 64, 0 and 127, with the imbalance that the code cancels
* the save list is dropped first, because under it the noise analysis saves nothing and stops
* each noise run leaves its integrated plot current, and its spectrum is the plot before it
delete all
set noisea = 0
set noiseb = 0
foreach code 64 0 127
  if $code = 0
    alter vbit6 dc = 0
    alter vbits dc = 0
  end
  if $code = 127
    alter vbit6 dc = $logic
    alter vbits dc = $logic
  end
  let imbalance = ($code - 64) * 1u
  let high = 200u + imbalance / 2
  let low = 200u - imbalance / 2
  alter ipaa dc = $&high
  alter ipba dc = $&low
  alter ipab dc = $&high
  alter ipbb dc = $&low

  alter ipaa acmag = 1
  alter ipab acmag = 0
  noise v(board_outpa, board_outna) ipaa dec 40 1e6 800e6
  let total = inoise_total * 1e9
  echo "noise_a_code{$code}_na = $&total"
  if total > $noisea
    set noisea = "$&total"
  end
  if $code = 64
    strslice number $curplot 5 4
    let spectrum = $number - 1
    wrdata input_noise_a.dat noise{$&spectrum}.inoise_spectrum
  end

  alter ipaa acmag = 0
  alter ipab acmag = 1
  noise v(board_outpb, board_outnb) ipab dec 40 1e6 800e6
  let total = inoise_total * 1e9
  echo "noise_b_code{$code}_na = $&total"
  if total > $noiseb
    set noiseb = "$&total"
  end
  if $code = 64
    strslice number $curplot 5 4
    let spectrum = $number - 1
    wrdata input_noise_b.dat noise{$&spectrum}.inoise_spectrum
  end
end
echo "noise_a_na = $noisea"
echo "noise_b_na = $noiseb"
.endc
.end
