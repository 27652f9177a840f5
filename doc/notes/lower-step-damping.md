# Lower step damped across the second R_F

## Failure

With the lower step drawn and no damping capacitor, `signoff sim signoff/neebal.toml ac stability noise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2` with the core, the DAC and the output stage extracted missed peaking_low at four corners: 1.30 dB at tt, 0.86 at ss_hot, 1.17 at ss_cold, 1.76 at ff_cold and 1.35 at ff_hot, against 1 dB. The lower step's phase margin fell to 52.8 degrees at ff_cold (signal loop), against 63.6 degrees and 0.41 dB of peaking on the schematic. The upper step kept 64.0 degrees and 0.15 dB there.

## Cause

Halving R_F doubles the feedback factor at high frequency, so the lower step's loop crosses over higher: 2.97 GHz against 2.18 GHz for the upper step at ff_cold on the extracted core, with 127 degrees of phase lag there against 116. The layout's capacitance at X (37 fF to VSS in that layout) and at IN adds lag at crossover, and it took 11 degrees from the lower step (63.6 to 52.8) and 8 from the upper (72.1 to 64.0). The lower step started with less, so it alone fell to a peaking response.

## Fix

A capacitor across the second R_F, from X to fs in the signal stage and from XR to fsr in the dummy, damps the lower step alone. With STEP low it hangs from X through R_F2 and the open switch, so it adds next to no capacitance from X to FB. A capacitor across R_F itself would damp the upper step too, which needs no damping and loses bandwidth to any capacitance from X to FB (see the note on the overdamped input loop).

The sweep added an ideal capacitor at both places in the extracted core of the failing run, one corner at a time in the AC testbench:

| Capacitor | Worst peaking_low | bandwidth_low, ss_hot | Upper step bandwidth, ss_hot | Upper step peaking, ff_cold |
|---|---|---|---|---|
| none | 1.76 dB (ff_cold) | 2963 MHz | 1875 MHz | 0.15 dB |
| 5 fF | 0.76 dB (ff_cold) | 2720 MHz | 1893 MHz | 0.15 dB |
| 7.5 fF | 0.44 dB (ff_cold) | 2594 MHz | 1898 MHz | 0.16 dB |
| 10 fF | 0.23 dB (ff_cold) | 2468 MHz | 1902 MHz | 0.19 dB |
| 15 fF | 0.16 dB (ff_cold) | 2219 MHz | 1907 MHz | 0.25 dB |

`xcd` in `cells/input_stage.spice` is a cap_cmim of 2.6 by 2.6 um, 10.6 fF at typical and 10% less at the fast corners' cap_bcs. Its bottom plate is on fs, so the plate's own capacitance to the substrate stays off X. In `layout/core.py` the two stand between the second R_F pair and the switches.

## Results

On the schematic with the capacitor (`signoff sim signoff/neebal.toml ac stability noise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic`), the lower step peaks by 0.16 dB at most (ff_cold), with 2500 MHz at ss_hot and 79.8 degrees at ff_cold.

With the redrawn core extracted, `signoff sim signoff/neebal.toml ac stability noise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2` meets every row of both steps. Noise is the highest of codes 0, 64 and 127. Phase margins are for the signal loop, then the dummy's.

| Corner | Transimpedance | Bandwidth | Peaking | Flatness | Noise | Phase margin |
|---|---|---|---|---|---|---|
| tt | 75.28 dBohm | 2520 MHz | 0.12 dB | 0.12 dB | 106.6 nA | 67.3, 89.6 deg |
| ss_hot | 75.14 dBohm | 1886 MHz | 0.10 dB | 0.10 dB | 116.1 nA | 72.8, 93.8 deg |
| ss_cold | 75.99 dBohm | 2180 MHz | 0.11 dB | 0.11 dB | 97.6 nA | 68.3, 91.0 deg |
| ff_cold | 75.05 dBohm | 3301 MHz | 0.25 dB | 0.15 dB | 102.2 nA | 63.2, 85.9 deg |
| ff_hot | 74.24 dBohm | 2836 MHz | 0.14 dB | 0.14 dB | 119.8 nA | 67.2, 88.5 deg |

| Corner | Step | Transimpedance, lower | Bandwidth, lower | Peaking, lower | Flatness, lower | Noise, lower | Phase margin, lower |
|---|---|---|---|---|---|---|---|
| tt | 5.88 dB | 69.40 dBohm | 3053 MHz | 0.16 dB | 0.13 dB | 132.0 nA | 70.0, 93.5 deg |
| ss_hot | 5.79 dB | 69.34 dBohm | 2351 MHz | 0.11 dB | 0.11 dB | 142.3 nA | 73.3, 95.6 deg |
| ss_cold | 5.87 dB | 70.12 dBohm | 2614 MHz | 0.12 dB | 0.11 dB | 120.5 nA | 71.4, 94.8 deg |
| ff_cold | 5.92 dB | 69.13 dBohm | 3941 MHz | 0.29 dB | 0.16 dB | 127.4 nA | 67.3, 91.3 deg |
| ff_hot | 5.88 dB | 68.36 dBohm | 3508 MHz | 0.22 dB | 0.15 dB | 148.9 nA | 68.8, 92.0 deg |

`signoff run signoff/core.toml` gives the same phase margins with the core alone, within 0.02 degree, and ends in SIGNOFF PASS.
