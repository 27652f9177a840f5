comparator input load while idle

Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}

* clock held low by its up shifter, as during imaging
Vclk clk_src 0 0
Xbuf clk_log clk_src vddl 0 sg13g2_buf_1
Xclk clk_log clk vddl vcc 0 upshift

* pin admittance, INN held at the same level
Vp inp 0 dc 1.3 ac 1
Vn inn 0 dc 1.3
Xdut inp inn clk q qb vcc 0 comparator
* the latch starts in one stable state, because at ss, -10 C and high VCC the solver diverged from the default guess
.nodeset v(xdut.state)=0 v(xdut.state_b)={vdd} v(clk)=0 v(q)=0 v(qb)={vdd}

* next stage
Xdown q cmp vddl 0 downshift
Xlogic cmp_log cmp vddl 0 sg13g2_buf_1

.control
set num_threads=1
ac lin 1 1meg 1meg
let cin_1mhz_ff = imag(-i(Vp)) / (2 * pi * 1e6) * 1e15
echo "cin_1mhz_ff = $&cin_1mhz_ff"

ac lin 1 100meg 100meg
let cin_100mhz_ff = imag(-i(Vp)) / (2 * pi * 1e8) * 1e15
echo "cin_100mhz_ff = $&cin_100mhz_ff"

ac lin 1 800meg 800meg
let cin_800mhz_ff = imag(-i(Vp)) / (2 * pi * 8e8) * 1e15
let rin_800mhz_kohm = 1 / real(-i(Vp)) * 1e-3
echo "cin_800mhz_ff = $&cin_800mhz_ff"
echo "rin_800mhz_kohm = $&rin_800mhz_kohm"
.endc

.end
