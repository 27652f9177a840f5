# Lower step's switches

The lower step switches a second R_F (`xrf2` through `xmsf`, 40 um) and a second R_B (`xrb2` through `xmsb`, 10 um) in with STEP high, in both input stages. The sizes were checked on the schematic before the layout and kept. Two of the checks came out differently from what was expected, and both are written down here.

## On-resistance

The share of each switch in its branch comes from an operating point of the circuit of `benches/core/stability.sp` with STEP high: the voltage across the switch over that across its resistor, which carries the same current. The ohms come from the switch and resistor alone at the same levels. Both decks were scratch decks and are not kept in the project.

| Corner | xmsf | share of R_F | xmsb | share of R_B | R_F, R_B |
|---|---|---|---|---|---|
| tt | 75 ohm | 1.89% | 169 ohm | 2.27% | 3.97, 7.43 kohm |
| ss_hot | 114 ohm | 2.58% | 233 ohm | 2.83% | 4.41, 8.26 kohm |
| ss_cold | 90 ohm | 2.07% | 162 ohm | 2.00% | 4.34, 8.12 kohm |
| ff_cold | 53 ohm | 1.49% | 132 ohm | 1.99% | 3.56, 6.65 kohm |
| ff_hot | 72 ohm | 1.99% | 186 ohm | 2.75% | 3.61, 6.76 kohm |

xmsf stays under 3% of R_F at every corner, but its worst corner is ss_hot, not ss_cold: the gate drive is 1.52 V at ss_cold against 1.60 V at ss_hot, and the lower mobility when hot outweighs it. The two shares match at ss_cold, where the sizes were set, and differ by up to 0.8 point elsewhere, because xmsf's gate drive is VCC less IN and xmsb's is the whole of VCC.

Switched off, xmsf adds 15.8 to 16.3 fF at FB, and R_B2 with xmsb adds 15.1 to 15.9 fF at IN, at 1 GHz at the five corners. Switched on, the switch and R_F2 together put 119 to 128 fF at FB with X held, which adds to IN's own capacitance in the lower step.

## DC level of X

| Corner | X, upper step | X, lower step | Shift of X | Shift of XR |
|---|---|---|---|---|
| tt | 1.2701 V | 1.2614 V | -8.71 mV | -8.71 mV |
| ss_hot | 1.2106 V | 1.1949 V | -15.71 mV | -15.73 mV |
| ss_cold | 1.3220 V | 1.3134 V | -8.55 mV | -8.56 mV |
| ff_cold | 1.3102 V | 1.3046 V | -5.63 mV | -5.63 mV |
| ff_hot | 1.1889 V | 1.1802 V | -8.66 mV | -8.66 mV |

The figures are the same on the schematic and with the core extracted. X and XR move together to within 0.03 mV, so the gain stage's input, X against XF, keeps its offset between the steps. X itself falls by 5.6 to 15.7 mV, more than a few mV, and the switches' sizes cannot hold it. X is VBE (1 + R_F/R_B) plus Q1's base current through R_F, and halving R_F halves that second term; R_B's doubled current also takes about 5% of Q1's current from R_C, which lowers VBE by about 1.5 mV. Holding X would need xmsf's share 4 (tt) to 7 (ss_hot) points above xmsb's, which puts xmsf well over 3% of R_F. The cascode's forward base-collector bias at balance grows by the same 6 to 16 mV, to about 0.18 V at ss_hot against the 0.16 V in the note on the input cascode's headroom; at +64 uA X falls half as far in the lower step as in the upper, so the upper step's 0.45 V stays the worst.

## Cost to the upper step

With the switches off, the lower step's branches cost the upper step about 18% of its bandwidth on the extracted core: 3078 to 2520 MHz at tt, 2298 to 1886 MHz at ss_hot, 2660 to 2180 MHz at ss_cold, 4045 to 3301 MHz at ff_cold and 3470 to 2836 MHz at ff_hot, against the layout of commit 8a68db3 in the same AC testbench. The worst noise of the upper step rose from 115.3 to 119.8 nA (ff_hot, code 127), and the peaking at ff_cold fell from 0.60 to 0.25 dB.

The switch's 16 fF at FB is not the whole cost. On the schematic at tt, before the damping capacitor was added, the upper step had 3472 MHz with the four branches taken out and 2923 MHz with them, and taking out one part at a time gave back about 450 MHz for the R_F branch (of which about 260 MHz is the switch, because R_F2 alone hanging from X still held it at 3180 MHz) and about 85 MHz for the R_B branch. Every row still holds, with 1886 MHz at ss_hot against 800 MHz and the stretch goal's 1100 MHz.
