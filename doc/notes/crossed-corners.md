# Crossed corners

The five locked corners move process, supplies and passives together: slow with low supplies and wcs passives, fast with high supplies and bcs passives. The specification's ranges also allow the crossings below, in which the logic supply always sits at the opposite end from VCC. They are in `benches/crossed/crossed.toml`, which `make signoff` does not read, with copies of the specification's rows. `make crossed` runs every block's shortest testbench there into `build/crossed/`, outside CI.

| Corner | MOS | HBT | rppd, rsil, cap_cmim | VCC | VDDL | Temperature |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | wcs | 2.625 V | 1.08 V | -10 C |
| ff_hot_low | ff | bcs | bcs | 2.375 V | 1.32 V | 85 C |
| ss_hot_bcs | ss | wcs | bcs | 2.375 V | 1.32 V | 85 C |
| ff_cold_wcs | ff | bcs | wcs | 2.625 V | 1.08 V | -10 C |

## Results

The figures below are from one run of `make crossed CROSSED_JOBS=2` on commit f997d6b (`signoff sim benches/crossed/crossed.toml BENCH` at the four crossings, no mismatch), with the core, the DAC and the output stage extracted from their layouts and every other block on its schematic. Noise is at code 64, and the calibration ran at +60 and -60 uA. The run took 26.4 minutes of wall time and 45.4 CPU-minutes (2,699 s user and 22 s system, from the shell's `time` over the make).

| Figure | Limit | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| transimpedance | at least 70 dBohm | 76.11 | 74.12 | 73.09 | 77.00 |
| bandwidth | at least 800 MHz | 2451 | 2513 | 2183 | 2827 |
| peaking | at most 1 dB | 0.14 | 0.16 | 0.11 | 0.34 |
| flatness | at most 0.5 dB | 0.12 | 0.16 | 0.11 | 0.14 |
| noise, code 64 | at most 200 nA | 98.4 | 119.0 | 126.9 | 93.0 |
| phase margin, least of both loops | at least 45 deg | 65.1 | 70.4 | 74.2 | 61.8 |
| start-up | at most 10 us | 1.50 | 1.50 | 1.50 | 1.50 |
| power | 95 mW at typical only | 46.3 | 43.9 | 42.9 | 47.1 |
| final code, +60 and -60 uA | | 123, 5 | 122, 5 | 123, 5 | 122, 5 |
| residual, +60 and -60 uA | at most 2 uA | 0.478, 0.250 | 0.416, 0.053 | 0.274, 0.4995 | 0.336, 0.008 |
| untrimmed, +60 and -60 uA | at least 6 uA | 59.996, 60.004 | 60.005, 59.995 | 59.929, 60.071 | 60.008, 59.992 |
| fringe error, +60 uA | at most 1 dB | 0.0007 | 0.0006 | 0.0003 | 0.0021 |
| highest VCE, +60 and -60 uA | at most 1.5 V | 1.476, 1.489 | 1.157, 1.155 | 1.246, 1.249 | 1.400, 1.397 |
| highest thin-oxide voltage, analog blocks | at most 1.32 V | 0.941 | 0.822 | 0.874 | 0.920 |
| highest voltage on the up shifters' input inverters | | 1.147 V | 1.355 V | 1.364 V | 1.123 V |
| DAC sink at code 127 with the half step | | 64.51 uA | 64.71 uA | 64.24 uA | 64.80 uA |
| DAC gain error | | -0.64 % | -0.34 % | -0.99 % | -0.23 % |
| DACN at code 127 with the half step | | 0.548 V | 0.499 V | 0.522 V | 0.531 V |
| comparator offset, nominal | | -0.0024 mV | -0.0024 mV | -0.0024 mV | -0.0024 mV |
| comparator delay at 2 mV | | 89.4 ns | 91.0 ns | 111.9 ns | 70.4 ns |
| comparator input, 1 MHz | | 614.7 fF | 632.9 fF | 626.8 fF | 620.4 fF |
| up shifter delay, rise and fall | | 0.76, 3.08 ns | 0.43, 3.72 ns | 0.61, 4.43 ns | 0.46, 2.52 ns |
| up shifter output without VDDL | | 0.024 V | 0.105 V | 0.054 V | 0.033 V |
| down shifter delay, rise and fall | | 0.39, 1.08 ns | 0.17, 0.54 ns | 0.25, 0.71 ns | 0.22, 0.69 ns |

Every copied row is met at every crossing, and no figure missed. The comparator offset is the nominal circuit's, at the bisection's resolution of about 5 uV.

## What came close

The highest VCE at ss_cold_high is 1.489 V at -60 uA, 11 mV under the specification's 1.5 V, in the gain stage's base-current replica (`xcore.xgain_xqr`), the same figure as in the first run of the crossings. That run found VCC at its top end with slow, cold HBTs adding about 55 mV there against the locked ss_cold corner, so a change that raises that replica's collector will break the vce row at this crossing first.

The inverters at the up shifters' inputs, which run from VDDL like the kit's logic cells and are left out of the thin-oxide figure, see up to 1.364 V at ss_hot_bcs and 1.355 V at ff_hot_low, both with VDDL at its 1.32 V maximum. The signoff run of commit 2da5b2b gave 1.359 V at ff_cold. The excess over VDDL comes from the edges of the code lines, as on the kit's own cells at the same supply.

At ss_hot_bcs the DAC's full scale is the smallest: code 127 with the half step sinks 64.24 uA, 4.24 uA beyond the +60 uA case, against 4.51 to 4.80 uA at the other crossings. The receiver's offset at 3 sigma must fit inside that margin, and the mismatch runs that judge it are made at tt only (see the design note on the offset budget).

## Earlier runs

The first run of `make crossed`, with the core alone extracted and before the DAC's gain was designed, met every copied row too. Its comparator input-load testbench found no operating point at ss_cold_high, and a `.nodeset` on the comparator's latch and outputs made it converge, with its figures at tt unchanged to the last digit. The fringe row was then also judged at -60 uA, where the testbench applies no fringe, because the imbalances were forced on the command line, so `make crossed` now leaves them to the rows.

## Supply orders

`make orders ORDERS_JOBS=2 ORDERS_CORNERS=tt,ff_hot` on commit f997d6b ran the whole receiver at +60 uA under each supply order and dip of `benches/orders.tcl`, with the core, the DAC and the output stage extracted and every other block on its schematic. Case 6, VDDL and then IBIAS both ahead of VCC, is new in that commit. The run took 18.6 minutes of wall time and 36.4 CPU-minutes (2,169 s user and 13 s system), the VCC rejection and common-mode load testbenches at both corners included.

| Case | Corner | Final CODE | Highest VCE (V) | Highest thin-oxide voltage (V) |
|---|---|---|---|---|
| 1, IBIAS, then VCC, then VDDL | tt | 122 | 1.205 | 0.467 |
| 1, IBIAS, then VCC, then VDDL | ff_hot | 122 | 1.243 | 0.450 |
| 2, VDDL, then VCC, then IBIAS | tt | 122 | 1.351 | 0.624 |
| 2, VDDL, then VCC, then IBIAS | ff_hot | 122 | 1.280 | 0.636 |
| 3, VCC ramped over 100 us, then VDDL, then IBIAS | tt | 122 | 1.205 | 0.747 |
| 3, VCC ramped over 100 us, then VDDL, then IBIAS | ff_hot | 122 | 1.306 | 0.663 |
| 6, VDDL, then IBIAS, then VCC | tt | 122 | 1.205 | 0.467 |
| 6, VDDL, then IBIAS, then VCC | ff_hot | 122 | 1.242 | 0.450 |

| Dip of VCC after DONE | Corner | CODE held | Output back within 1 uA (us) | Highest VCE (V) | Highest thin-oxide voltage (V) |
|---|---|---|---|---|---|
| 4, to 2.0 V for 0.5 us | tt | yes | 0.063 | 1.351 | 0.653 |
| 4, to 2.0 V for 0.5 us | ff_hot | yes | 0.051 | 1.300 | 0.655 |
| 5, to 0 V, back in 0.5 us | tt | yes | 0.064 | 1.351 | 0.653 |
| 5, to 0 V, back in 0.5 us | ff_hot | yes | 0.069 | 1.300 | 0.655 |

Every order brought the receiver up and ended the search at CODE 122, and no figure missed the specification's 1.5 V or the thin-oxide 1.32 V. In case 6 the highest VCE and thin-oxide voltage lie in the same devices as in case 1 and agree with it within 0.3 mV. The up shifters' input inverters saw 1.246 V at tt and 1.355 V at ff_hot in every case, as in the calibration runs.

| Figure | tt | ff_hot |
|---|---|---|
| VCC to output at 1 kHz, 10 MHz and 100 MHz | -61.2, -18.9, -16.5 dB | -61.4, -19.6, -17.1 dB |
| VCC ripple input-referred at 1 kHz, 10 MHz and 100 MHz | 0.149, 19.6, 25.3 nA/mV | 0.164, 20.3, 26.5 nA/mV |
| common-mode load limit at balance | 12.8 mA | 13.5 mA |
| common-mode load limit at -64 and +64 uA | 2.10, 1.54 mA | 3.34, 2.74 mA |
| load centre tied to VSS through 50 ohm | 12.9 mA, followers forward biased by 0.303 V | 15.3 mA, 0.348 V |
