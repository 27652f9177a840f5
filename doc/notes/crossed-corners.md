# Crossed corners

The five locked corners move process, supplies and passives together: slow with low supplies and wcs passives, fast with high supplies and bcs passives. The specification's ranges also allow the crossings below, in which the logic supply always sits at the opposite end from VCC. They are in `benches/crossed/crossed.toml`, which `make signoff` does not read, with copies of the specification's rows. `make crossed` runs every block's shortest testbench there into `build/crossed/`, outside CI.

| Corner | MOS | HBT | rppd, rsil, cap_cmim | VCC | VDDL | Temperature |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | wcs | 2.625 V | 1.08 V | -10 C |
| ff_hot_low | ff | bcs | bcs | 2.375 V | 1.32 V | 85 C |
| ss_hot_bcs | ss | wcs | bcs | 2.375 V | 1.32 V | 85 C |
| ff_cold_wcs | ff | bcs | wcs | 2.625 V | 1.08 V | -10 C |

## Results

Every figure is from one run of `make crossed` in its first form (`signoff sim benches/crossed/crossed.toml BENCH` at the four corners, no mismatch, with the code and the imbalances given on the command line), with the core from its extracted layout and every other block from its schematic. Noise is at code 64, and the calibration ran at +60 and -60 uA.

| Figure | Limit | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| transimpedance | at least 70 dBohm | 75.07 | 73.18 | 72.19 | 75.93 |
| bandwidth | at least 800 MHz | 2980 | 3069 | 2662 | 3456 |
| peaking | at most 1 dB | 0.55 | 0.18 | 0.12 | 0.78 |
| flatness | at most 0.5 dB | 0.11 | 0.16 | 0.10 | 0.13 |
| noise, code 64 | at most 200 nA | 94.3 | 114.7 | 122.4 | 89.1 |
| phase margin, both loops | at least 45 deg | 63.1, 88.4 | 68.6, 89.4 | 72.2, 92.0 | 59.9, 86.6 |
| start-up | at most 10 us | 2.00 | 1.76 | 2.00 | 2.00 |
| power | 95 mW at typical only | 46.1 | 43.8 | 42.6 | 47.0 |
| final code, +60 and -60 uA | | 123, 4 | 123, 4 | 124, 4 | 123, 5 |
| residual, +60 and -60 uA | at most 2 uA | 0.386, 0.447 | 0.185, 0.349 | 0.357, 0.182 | 0.434, 0.188 |
| untrimmed, +60 and -60 uA | at least 6 uA | 60.16, 59.84 | 60.11, 59.89 | 60.23, 59.77 | 60.07, 59.94 |
| fringe error, +60 uA | at most 1 dB | 0.0004 | 0.0006 | 0.0013 | 0.0004 |
| highest VCE, +60 and -60 uA | at most 1.5 V | 1.478, 1.489 | 1.164, 1.172 | 1.252, 1.256 | 1.404, 1.400 |
| DAC sink at code 127 with the half step | | 63.90 uA | 64.08 uA | 62.97 uA | 64.63 uA |
| DAC gain error | | 1.01 % | 1.10 % | -0.29 % | 2.01 % |
| comparator offset, nominal | | -0.0024 mV | -0.0024 mV | -0.0024 mV | -0.0024 mV |
| comparator delay at 2 mV | | 89.4 ns | 91.0 ns | 111.9 ns | 70.4 ns |
| comparator input, 1 MHz | | no operating point (614.7 fF after the fix below) | 632.9 fF | 626.8 fF | 620.4 fF |
| up shifter delay, rise and fall | | 0.76, 3.08 ns | 0.43, 3.72 ns | 0.61, 4.43 ns | 0.46, 2.52 ns |
| up shifter output without VDDL | | 0.024 V | 0.105 V | 0.054 V | 0.033 V |
| down shifter delay, rise and fall | | 0.39, 1.08 ns | 0.17, 0.54 ns | 0.25, 0.71 ns | 0.22, 0.69 ns |

Every copied row is met at every crossing. The comparator offset is the nominal circuit's, at the bisection's resolution of about 5 uV.

## What failed or came close

The comparator's input-load testbench found no operating point at ss_cold_high (see the note on that testbench). With a `.nodeset` on the comparator's latch and outputs it now converges there and gives 614.7 fF at 1 MHz (`signoff sim benches/crossed/crossed.toml comparator_input --corner ss_cold_high`), and its figures at tt are unchanged to the last digit. The comparator itself worked at that corner in its offset and delay testbenches and in both calibration runs.

The highest VCE at ss_cold_high is 1.489 V at -60 uA, 11 mV under the specification's 1.5 V, in the gain stage's base-current replica (`xcore.xgain_xqr`). At +60 uA it is 1.478 V, against 1.422 V at the locked ss_cold corner in the same testbench (`signoff sim signoff/neebal.toml calibration --corner ss_cold --at imbalance_ua=60`, extracted core), so VCC at its top end with slow, cold HBTs adds about 55 mV there. A change that raises that replica's collector will break the vce row at this crossing first.

At ss_hot_bcs the DAC's full scale is the smallest: code 127 with the half step sinks 62.97 uA, 2.97 uA beyond the +60 uA case, against 3.90 to 4.63 uA elsewhere. The receiver's own offset at 3 sigma must fit inside that margin, and the mismatch runs that judge it are made at tt only. That margin was part of the item dac-range-offset, which stood in `signoff/pending` until the DAC's gain was designed. With the designed DAC, `dac_range` at ss_hot_bcs (schematic of bias and DAC, `signoff sim benches/crossed/crossed.toml dac_range`) leaves 4.25 uA beyond the +60 uA case, and the item is met (see the design note on the offset budget).

The first run of the calibration testbench at the crossings gave every figure, but the fringe row was then judged at -60 uA too, where the testbench applies no fringe, because the imbalances were forced on the command line. `make crossed` now leaves them to the rows.
