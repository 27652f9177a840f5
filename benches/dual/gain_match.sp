* neebal_dual transimpedance of channel A against channel B at 10 MHz
.include $ROOT/benches/dual/board.inc

.control
set num_threads=1
save v(board_outpa) v(board_outna) v(board_outpb) v(board_outnb)

* both channels driven in one run, because each one's share in the other's output is under -120 dB at 10 MHz
* one operating point a sample, which goes straight to gmin stepping, because a plain newton attempt fails
* KLU is left out, because with it the operating point of sample 24 failed at every stepping
option noopiter
alter ipab acmag = 1
ac lin 1 10e6 10e6
let za = db(v(board_outpa) - v(board_outna))
let zb = db(v(board_outpb) - v(board_outnb))
let mismatch = abs(za - zb)
echo "zt_a_10mhz_dbohm = $&za"
echo "zt_b_10mhz_dbohm = $&zb"
echo "gain_mismatch_db = $&mismatch"
.endc
.end
