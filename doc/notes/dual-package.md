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

From `signoff run signoff/neebal_dual.toml --only spec,faults -j 2` on commit 196fdc4, with the core, DAC and output stage extracted (the output stage with its wiring resistance) and the other blocks on their schematics:

| Corner | Transimpedance, A and B | Bandwidth, A / B | Peaking, A / B | Flatness, A / B | Noise, A / B | Crosstalk, 1 nH | Crosstalk, 2 nH |
|---|---|---|---|---|---|---|---|
| tt | 75.26 dBohm | 2217 / 2219 MHz | 0.129 / 0.130 dB | 0.126 / 0.126 dB | 106.3 / 106.3 nA | -88.5 dB | -79.1 dB |
| ss_hot | 75.13 dBohm | 1750 / 1751 MHz | 0.104 / 0.104 dB | 0.104 / 0.104 dB | 115.8 / 115.8 nA | -85.9 dB | -76.9 dB |
| ss_cold | 75.99 dBohm | 1958 / 1960 MHz | 0.113 / 0.113 dB | 0.113 / 0.113 dB | 97.4 / 97.4 nA | -87.9 dB | -77.7 dB |
| ff_cold | 75.01 dBohm | 2670 / 2674 MHz | 0.405 / 0.407 dB | 0.153 / 0.153 dB | 102.1 / 102.1 nA | -89.6 dB | -80.3 dB |
| ff_hot | 74.20 dBohm | 2459 / 2462 MHz | 0.151 / 0.151 dB | 0.145 / 0.145 dB | 119.6 / 119.5 nA | -87.2 dB | -79.4 dB |

Each channel matches the single receiver's package rows of the clean-clone run of commit 901a8da within 2 MHz and 0.003 dB. The noise is highest at CODE 127 at every corner. The crosstalk is worse from A to B than from B to A at every corner, and it is highest at 800 MHz itself, the top of the band. Below 150 MHz it stays under -129 dB. The 2 nH wires raise it by 7.8 to 10.2 dB.

The first version of the testbench took the highest crosstalk with a max over 1 MHz to 800 MHz alone, which left out the point at 800 MHz and read up to 2.0 dB low with 2 nH (-78.7 against -76.9 dB at ss_hot). The deck now takes the value at 800 MHz as well, and sweeps to 1 GHz with 2 nH.

## What the crosstalk leaves out

The two channels' VSS nets meet only through the board in this testbench. On the die both tap the one substrate, which joins them through the substrate's resistance, and neither the schematic nor the extraction of separate blocks carries it. The board's ground is ideal, so no coupling through the board's own return is counted either. The rows therefore judge the coupling through the shared pins (VDDL, STEP and IBIAS), the split and the logic inputs, with the two grounds apart on the die.

The margin depends on that separation. A resistor from node 0 to channel B's die VSS, added to a copy of the ss_hot deck of the same rows' run on commit b6339c1, whose circuit is the same, gave these values of the crosstalk from A to B at 800 MHz:

| VSSA to VSSB on the die | 1 nH a pin | 2 nH a pin |
|---|---|---|
| none (the rows) | -85.9 dB | -76.9 dB |
| 1000 ohm | -81.7 dB | -74.2 dB |
| 100 ohm | -61.2 dB | -55.0 dB |
| 30 ohm | -51.5 dB | -45.6 dB |
| 10 ohm | -44.4 dB | -39.3 dB |
| 3 ohm | -40.2 dB | |
| 1 ohm | -38.8 dB | |
| 0.001 ohm | -38.2 dB | -35.2 dB |

At tt, with the two nets joined by 1 mohm in a copy of the deck on commit 950766c, the crosstalk read -40.4 dB with 1 nH and -36.9 dB with 2 nH, both directions alike.

The -40 dB of the crosstalk rows therefore holds only while the substrate and any other path between the two VSS nets stay above about 3 ohm with 1 nH wires and about 11 ohm with 2 nH wires. When the channels are drawn, the resistance between their substrate taps must be extracted or estimated and put into this testbench, because the rows as they stand cannot see it. A Magic extraction that shorts the two grounds would instead read about -38 dB and fail the rows at ss_hot.

## Gain match and power

`benches/dual/gain_match.sp` runs the same board with both channels driven at once and takes one ac point at 10 MHz, where each channel's share in the other's output is under -129 dB. In the run above its 30 fixed-seed samples at tt gave channel A 75.234 dBohm with 0.065 dB sigma and channel B 75.254 dBohm with 0.071 dB sigma. The difference spread 0.090 dB sigma about -0.020 dB, its largest magnitude was 0.156 dB (sample 20), and the two channels' values correlate by 0.11 over the samples, with no sample giving both the same value, so each channel draws its own mismatch.

`benches/dual/power.sp` runs both channels from a supply ramp with the dual's logic in d_cosim, as the receiver's power testbench does for one channel, with 0.2 ohm in every pin and no inductance. It counts VCCA, VCCB and VDDL at the board, from 3 to 9 us. In the run above the dual took 90.2 mW at tt, twice the 44.8 mW of one receiver in the clean-clone run of commit 901a8da, and VDDL carried 0.12 uW, because the logic runs as RTL.

## Run time

The run above took 1,107 s of CPU for every row of the split and the dual and the split's planted fault (11 minutes on two cores). By testbench, from runs of the same decks:

| Testbench | CPU | Runs in CI |
|---|---|---|
| split | under 2 s a corner | five corners, and five more with the planted fault |
| dual_package | 90 s at tt (`signoff sim`), about 110 s a corner over the five | five corners |
| gain_match | 11 s a sample (sample 20, ngspice alone) | 30 samples at tt |
| dual_power | 230 s at tt (`signoff sim` on commit 1039fa6) | tt |

## Testbench pitfalls

Four mistakes of the first versions each stopped a run or slowed it and are kept out of the decks:

- A measure's result lives in the plot of its analysis, so the next analysis hides it. Each channel's figures are now printed before the next analysis, and the crosstalk's highest value is carried from one plot to the next in a shell variable.
- Under a save list the noise analysis saves nothing and stops with "no data saved for Noise analysis". The deck drops the list (`delete all`) before its noise runs.
- The noise plots are not numbered from 1 in a run that made other plots first. The deck takes the spectrum from the plot before the integrated one that each noise run leaves current.
- With KLU the gain-match testbench's operating point failed in sample 24 at every stepping and took 40 to 50 s in several others. Without it sample 24 converged in 14 s of CPU, so the deck uses the default solver.
