# The dual in its package

The dual's small-signal rows are taken on `benches/dual/package.sp`, which instances `neebal_dual` behind 1 nH and 0.2 ohm in every pin, as the receiver's package testbench does for one channel. The circuit itself is in `benches/dual/board.inc`, which the gain-match testbench shares. Node 0 is channel A's die VSS, because the logic's bridges refer to it, and channel B's VSS pin has its own bond wire to the board's ground, so the two channels' grounds meet only on the board.

| Part | Refers to |
|---|---|
| VCCA, VCCB, VDDL, each through its own pin | the board's ground |
| the IBIAS reference, 100 uA from the board's VCCA through its pin | the board's ground |
| each channel's photodiode pair, with its two 150 fF pads on the board side of its IN wire | that channel's board VCC and the board's ground |
| each channel's 100 ohm load and two 150 fF pads, on the board side of its output wires | the board's ground |
| logic inputs of both channels, each 100 ohm to a DC level | node 0 |

The logic inputs hold both channels at CODE 64 with HALF and EN high, and CMPCLK and STEP low. One run at each corner takes, in this order, the transimpedance with a signal on A and then on B from 1 kHz to 20 GHz, the same two from 1 MHz to 1 GHz with every inductance altered to 2 nH, and then each channel's input noise at CODE 64, 0 and 127 with the inductances back at 1 nH and the imbalance that the code cancels, as the noise testbench sets it.

| Figure | Meaning |
|---|---|
| `zt_a_dbohm`, `bw_a_mhz`, `peaking_a_db`, `flatness_a_db` | channel A as the receiver's ac testbench measures it, at the board's load |
| `noise_a_na` | channel A's input noise current from 1 MHz to 800 MHz, the highest of the three codes, each printed too |
| `crosstalk_1nh_db`, `crosstalk_2nh_db` | the undriven channel's differential output over the driven one's, the highest from 1 MHz to 800 MHz over both directions, each direction printed too |

Channel B has the same figures with `_b`. Each run writes both channels' transimpedance, their input noise at CODE 64 and the four crosstalk curves to its folder, and `make plot-crosstalk` draws the curves at tt into `doc/crosstalk.png`.

## Figures

From `signoff run signoff/neebal_dual.toml --only spec -j 1` on commit a4ddde3, with the core, DAC and output stage extracted (the output stage with its wiring resistance) and the other blocks on their schematics:

| Corner | Transimpedance, A and B | Bandwidth, A / B | Peaking, A / B | Flatness, A / B | Noise, A / B | Crosstalk, 1 nH | Crosstalk, 2 nH |
|---|---|---|---|---|---|---|---|
| tt | 75.26 dBohm | 2217 / 2219 MHz | 0.129 / 0.130 dB | 0.126 / 0.126 dB | 106.3 / 106.3 nA | -88.6 dB | -81.1 dB |
| ss_hot | 75.13 dBohm | 1750 / 1751 MHz | 0.104 / 0.104 dB | 0.104 / 0.104 dB | 115.8 / 115.8 nA | -86.0 dB | -78.7 dB |
| ss_cold | 75.99 dBohm | 1958 / 1960 MHz | 0.113 / 0.113 dB | 0.113 / 0.113 dB | 97.4 / 97.4 nA | -88.1 dB | -79.8 dB |
| ff_cold | 75.01 dBohm | 2670 / 2674 MHz | 0.405 / 0.407 dB | 0.153 / 0.153 dB | 102.1 / 102.1 nA | -89.8 dB | -82.4 dB |
| ff_hot | 74.20 dBohm | 2459 / 2462 MHz | 0.151 / 0.151 dB | 0.145 / 0.145 dB | NOISE_FF_HOT | -87.4 dB | -81.2 dB |

Each channel matches the single receiver's package rows within a few hundredths of a dB. The noise is highest at CODE 127 at every corner. The crosstalk is worst from A to B at every corner and rises with frequency to its highest at 755 to 796 MHz, the top of the band. Below about 150 MHz it stays under -130 dB. The 2 nH wires raise it by 6.6 to 7.4 dB.

## What the crosstalk leaves out

The two channels' VSS nets meet only through the board in this testbench. On the die both tap the one substrate, which joins them through the substrate's resistance, and neither the schematic nor the extraction of separate blocks carries it. The board's ground is ideal, so no coupling through the board's own return is counted. The figures above are therefore the coupling through the shared pins (VDDL, STEP and IBIAS), the split and the logic inputs, with the two grounds apart on the die.

## Testbench pitfalls

Three mistakes of the first version each stopped a run and are kept out of the deck:

- A measure's result lives in the plot of its analysis, so the next analysis hides it. Each channel's figures are now printed before the next analysis, and the crosstalk's highest value is carried from one plot to the next in a shell variable.
- Under a save list the noise analysis saves nothing and stops with "no data saved for Noise analysis". The deck drops the list (`delete all`) before its noise runs.
- The noise plots are not numbered from 1 in a run that made other plots first. The deck takes the spectrum from the plot before the integrated one that each noise run leaves current.
