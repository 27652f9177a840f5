* neebal dac steps over every code with the half step low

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
save i(vsense) v(vcc)
op
let supply = v(vcc)
set highlevel = "$&supply"
set worst = 0
set worstcode = 0

* every code in turn; a step is the fall of the output from the code below
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127
  let rest = $code
  foreach bit 6 5 4 3 2 1 0
    let weight = 2 ^ $bit
    let level = floor(rest / weight)
    let rest = rest - level * weight
    alter vb$bit dc = $&level * $highlevel
  end
  op
  let current = i(vsense) * 1e6
  if $code = 0
    set first = "$&current"
  else
    let error = abs($previous - current - 1)
    if error > $worst
      set worst = "$&error"
      set worstcode = $code
    end
  end
  set previous = "$&current"
end

* figures
let mean = ($first - $previous) / 127
echo "step_error_ua = $worst"
echo "step_error_code = $worstcode"
echo "mean_step_ua = $&mean"
.endc
.end
