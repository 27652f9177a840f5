# Input loop overdamped by C_F

The first cut gave 1041 MHz at ss_hot in the AC testbench, and the transimpedance of the input stage alone fell by 3 dB at 1.06 GHz while the gain and output stages stayed flat far beyond. The stability testbench gave 112 to 129 degrees of phase margin. The peaking figure of 0.14 to 0.24 dB was the low-frequency shelf below the injection corner, not a resonance.

The cascode already takes Q1's collector-base capacitance out of the loop, so the loop needs no capacitor across R_F to be damped. The 3.6 by 3.6 um cap_cmim (about 20 fF) across the 4 kohm R_F only added a pole in the feedback network, which set the bandwidth. The sweep below varied C_F alone in the AC and stability testbench circuits, with the input stage's sizes as parameters and the new operating point of the input stage (R_B and R_C as now drawn), on the schematic.

| C_F | ss_hot bandwidth | ff_cold phase margin, signal loop |
|---|---|---|
| 3.6 by 3.6 um, about 20 fF | 1015 MHz | 115 deg |
| 2.4 by 2.4 um, about 9 fF | 1485 MHz | 101 deg |
| 1.6 by 1.6 um, about 4 fF | 1879 MHz | 88 deg |
| none | 2396 MHz | 76 deg |

C_F is removed. Without it the loop is still damped by Q1 and the cascode alone, and the layout's own capacitance from X to FB can only add damping. R_B and R_C were changed at the same time for the cascode's headroom (see the note on the input cascode's headroom), which raised the noise by about 3 nA.

## Results

Each figure is from `signoff sim signoff/neebal.toml BENCH --corner CORNER` on the schematic, one corner at a time, with the gain pair at eight instances a side. The noise is the highest of codes 0, 64 and 127. Peaking is the shelf below the injection corner. In the parametrized circuits below, with and without the added loads, no corner's response rose more than 0.03 dB above its 100 MHz value.

| Corner | Transimpedance | Bandwidth | Peaking | Flatness | Phase margin, signal and dummy | Noise |
|---|---|---|---|---|---|---|
| tt | 74.27 dBohm | 3396 MHz | 0.14 dB | 0.14 dB | 75.8, 89.3 deg | 102.0 nA |
| ss_hot | 74.07 dBohm | 2464 MHz | 0.11 dB | 0.11 dB | 80.0, 92.8 deg | 110.6 nA |
| ss_cold | 74.92 dBohm | 2917 MHz | 0.14 dB | 0.14 dB | 76.4, 90.3 deg | 93.0 nA |
| ff_cold | 74.10 dBohm | 4608 MHz | 0.17 dB | 0.17 dB | 72.8, 86.6 deg | 98.5 nA |
| ff_hot | 73.30 dBohm | 3821 MHz | 0.16 dB | 0.16 dB | 76.0, 88.6 deg | 115.2 nA |

## Margin for the drawn core

The same parametrized testbench circuits, with the gain pair at four instances a side, were run with 30 fF added at IN, FB, X and the cascode's emitter of both input stages. They gave 2258 MHz at ss_hot and at least 68 degrees of phase margin (ff_cold), with the shelf of 0.27 dB at ff_cold as the only peaking.

Capacitance from X to FB acts as C_F and is the one parasitic that costs much bandwidth. With 10 fF of it on top of the 30 fF loads, ss_hot fell to 1456 MHz and the phase margin rose above 93 degrees at every corner. The X and FB wires must therefore be kept apart in the layout.
