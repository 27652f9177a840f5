.include $ROOT/cells/neebal.spice
.include $ROOT/cells/neebal_dual.spice

* 1 nH and 0.2 ohm a pin
* node 0 stays channel A's die VSS, to which the logic's bridges refer, and board is the board's ground
* channel B's VSS pin has its own bond wire, so the two grounds meet only on the board
lvssa board bvssa 1n
rvssa bvssa 0 0.2
lvssb board bvssb 1n
rvssb bvssb vssb 0.2
lvcca board_vcca bvcca 1n
rvcca bvcca vcca 0.2
lvccb board_vccb bvccb 1n
rvccb bvccb vccb 0.2
lvddl board_vddl bvddl 1n
rvddl bvddl vddl 0.2
libias board_ibias bibias 1n
ribias bibias ibias 0.2
lina board_ina bina 1n
rina bina ina 0.2
linb board_inb binb 1n
rinb binb inb 0.2
loutpa outpa boutpa 1n
routpa boutpa board_outpa 0.2
loutna outna boutna 1n
routna boutna board_outna 0.2
loutpb outpb boutpb 1n
routpb boutpb board_outpb 0.2
loutnb outnb boutnb 1n
routnb boutnb board_outnb 0.2

* board supplies and reference
vcca board_vcca board {vdd}
vccb board_vccb board {vdd}
vddl board_vddl board {vddl}
ibias board_vcca board_ibias 100u

* channel A's photodiode pair with its pads, signal current into INA
ipaa board_vcca paa dc 200u ac 1
cpaa board_vcca paa 50f
rpaa paa board_ina 5
ipba pba board dc 200u
cpba pba board 50f
rpba board_ina pba 5
cpada1 board_ina board 150f
cpada2 board_ina board 150f

* channel B's photodiode pair
ipab board_vccb pab dc 200u ac 0
cpab board_vccb pab 50f
rpab pab board_inb 5
ipbb pbb board dc 200u
cpbb pbb board 50f
rpbb board_inb pbb 5
cpadb1 board_inb board 150f
cpadb2 board_inb board 150f

* loads and output pads on the board
rloada board_outpa board_outna 100
cpadpa board_outpa board 150f
cpadna board_outna board 150f
rloadb board_outpb board_outnb 100
cpadpb board_outpb board 150f
cpadnb board_outnb board 150f

* logic inputs from the die's own logic through 100 ohm, both channels at CODE 64 with HALF and EN high
* vbit6 drives bit 6 and vbits bits 5 to 0, so that the noise runs can step both channels to CODE 0 and 127
vlogic logic_high 0 {vddl}
vbit6 bit6 0 {vddl}
vbits bits 0 0
rcodea6 bit6 codea6 100
rcodea5 bits codea5 100
rcodea4 bits codea4 100
rcodea3 bits codea3 100
rcodea2 bits codea2 100
rcodea1 bits codea1 100
rcodea0 bits codea0 100
rhalfa logic_high halfa 100
rena logic_high ena 100
rcmpclka cmpclka 0 100
rcodeb6 bit6 codeb6 100
rcodeb5 bits codeb5 100
rcodeb4 bits codeb4 100
rcodeb3 bits codeb3 100
rcodeb2 bits codeb2 100
rcodeb1 bits codeb1 100
rcodeb0 bits codeb0 100
rhalfb logic_high halfb 100
renb logic_high enb 100
rcmpclkb cmpclkb 0 100
rstep step 0 100

xdual ina outpa outna inb outpb outnb ibias
+ codea6 codea5 codea4 codea3 codea2 codea1 codea0 halfa ena cmpclka cmpa
+ codeb6 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 halfb enb cmpclkb cmpb
+ step vcca 0 vccb vssb vddl neebal_dual
