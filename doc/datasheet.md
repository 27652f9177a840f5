# neebal DC-coupled balanced-detection transimpedance receiver

neebal converts the difference current of a balanced photodiode pair into a differential voltage on a 100 ohm load. It is DC-coupled from its input to its outputs, and the pair's DC imbalance is cancelled at the input node by a current DAC that the receiver trims itself after power-up. It is built on the IHP SG13G2 SiGe BiCMOS kit for a swept-source OCT imaging chip.

## Features

- One input node for the difference current of a balanced photodiode pair
- DC-coupled, with no coupling capacitor and no low-frequency corner
- At least 74.2 dBohm and 1.88 GHz at every corner, and 120 nA of input noise at most from 1 to 800 MHz, with the core, the DAC and the output stage extracted (run of the specification table)
- A lower transimpedance step, selected by STEP, 5.8 to 5.9 dB down with 1.95 to 1.99 times the input current before 1 dB compression, extracted core (run of the specification table)
- DC imbalance of the pair cancelled by a 7-bit current DAC at the input node
- On-chip successive-approximation search for the DAC code, started by CAL
- Differential output, back-terminated in 50 ohm on each side, for a 100 ohm differential load
- On-die decoupling from VCC to VSS, damped so that it forms no resonance with the package's bond wires, and the receiver's rows held again in a package of 1 nH and 0.2 ohm a pin
- 2.5 V analog supply (VCC) and 1.2 V logic supply (VDDL)
- A second-channel version, neebal_dual, with two receivers on their own supply pins, one IBIAS pin and one logic block, for polarization-diverse OCT

## Functional block diagram

```
                          +--- R_F ---+
 PD_A --+                 |           |
        +-- IN ---+-------+-- input --+-- X ---+
 PD_B --+         |          stage             |
                  |                            +-- gain --- emitter ---+-- R_BT -- OUTP
                R_inj                          |   stage    followers  +-- R_BT -- OUTN
                  |                     XF ----+                       |
 VSS -- C_byp -- DACN                    |                          comparator
                  |                      +-- C_ref -- VSS              |
     7-bit DAC with HALF and EN          |                        down shifter
                  ^                    R_ref                           |
             up shifters                 |                             |
                  ^                      XR -- dummy input stage      CMP
                  |                               |                    |
                  |                      C_dum -- INR                  |
                  |                                                    |
                  |   STEP --> up shifter --> second R_F and R_B,      |
                  |                           both input stages        |
                  |                                                    |
                  +---------------- search logic on VDDL <-------------+
                                     ^     ^     ^     |
                                    CLK  RST_N  CAL    +--> CODE[6:0], DONE

 IBIAS -- bias -- gain stage, output stage, DAC reference

 VCC -- decoupling, 50.5 pF with 7 ohm in series -- VSS
```

## Specifications

<!-- specification table: begin -->
Run: the signoff run that make check made in a fresh clone of commit 5a391af (13 minutes of wall time and 70 CPU-minutes on eight cores), with the core and the DAC extracted from their layouts with capacitance only, the output stage extracted with its wiring resistance and the other blocks on their schematics, at every corner unless a row names fewer, with 8 mismatch samples for residual_mismatch, residual_low_mismatch and residual_switched_mismatch and 30 for gain_match.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Simulated on |
|---|---|---|---|---|---|---|---|
| Transimpedance at 10 MHz (extracted core) | five corners | 74.2 | 75.3 | 76.0 | dBohm | at least 70 | extracted core, dac, output_stage, schematic elsewhere |
| -3 dB bandwidth (extracted core) | five corners | 1875 | 2504 | 3276 | MHz | at least 800 | extracted core, dac, output_stage, schematic elsewhere |
| Peaking above the 10 MHz transimpedance (extracted core) | five corners | 0.101 | 0.123 | 0.234 | dB | at most 1 | extracted core, dac, output_stage, schematic elsewhere |
| Transimpedance from 10 kHz to 100 MHz, deviation from its 10 MHz value | five corners | 0.101 | 0.123 | 0.150 | dB | at most 0.5 | extracted core, dac, output_stage, schematic elsewhere |
| Input-referred noise current, 1 MHz to 800 MHz, at DAC codes 0, 64 and 127 (.noise, extracted core) | five corners, code 0, 64, 127 | 97.5 | 107 | 120 | nA | at most 200 | extracted core, dac, output_stage, schematic elsewhere |
| -3 dB bandwidth at the worst corner (stretch) | five corners | 1875 | 2504 | 3276 | MHz | at least 1100 (stretch) | extracted core, dac, output_stage, schematic elsewhere |
| Integrated input-referred noise current (stretch) | five corners, code 0, 64, 127 | 97.5 | 107 | 120 | nA | at most 140 (stretch) | extracted core, dac, output_stage, schematic elsewhere |
| Input-referred DC imbalance after calibration | five corners, imbalance_ua -60, 7.5, 60 | 0.0406 | 0.366 | 0.499 | uA | at most 2 | extracted core, dac, output_stage, schematic elsewhere |
| Input-referred DC imbalance after calibration, fixed-seed mismatch at typical | tt, imbalance_ua -60, 7.5, 60, 8 mismatch samples | 0.0415 |  | 0.502 | uA | at most 2 | extracted core, dac, output_stage, schematic elsewhere |
| Input-referred DC imbalance before calibration, which is the whole imbalance | five corners, imbalance_ua -60, 7.5, 60 | 7.62 | 7.69 | 60.2 | uA | at least 6 | extracted core, dac, output_stage, schematic elsewhere |
| 5 uA fringe at 100 MHz after calibration, output against the measured transimpedance, typical | tt, imbalance_ua 60 | 0.0026 | 0.0026 | 0.0026 | dB | at most 1 | extracted core, dac, output_stage, schematic elsewhere |
| 5 uA fringe at 100 MHz after calibration, output against the measured transimpedance | five corners, imbalance_ua 60 | 0.0004 | 0.0026 | 0.0026 | dB | at most 1 | extracted core, dac, output_stage, schematic elsewhere |
| Highest collector-emitter voltage of any HBT over the whole run | five corners, imbalance_ua -60, 7.5, 60 | 1.17 | 1.35 | 1.45 | V | at most 1.5 | extracted core, dac, output_stage, schematic elsewhere |
| Loop phase margin of the input stage and its dummy (extracted core) | five corners | 63.2 | 67.3 | 93.8 | deg | at least 45 | extracted core, dac, output_stage, schematic elsewhere |
| Time from a supply ramp until every supply current and the output common mode are within 1% of their final values | five corners | 1.50 | 1.50 | 1.50 | us | at most 10 | extracted core, dac, output_stage, schematic elsewhere |
| Power from both supplies | tt | 44.8 | 44.8 | 44.8 | mW | at most 95 | extracted core, dac, output_stage, schematic elsewhere |
| Model against transistors, transimpedance at 10 MHz | five corners | 0.0131 | 0.0146 | 0.0147 | dB | at most 0.5 | model against transistors, extracted core, dac, output_stage, schematic elsewhere |
| Self-checking bench around the model, failed checks | no analog corner | 0 | 0 | 0 |  | at most 0 | search RTL around the model, Icarus |
| Reset test, outputs unknown after reset | no analog corner | 0 | 0 | 0 |  | at most 0 | RTL and synthesised netlist, Icarus |
| Worst setup slack of the routed logic, slow and fast corners | the kit's slow and fast Liberty, 5% derate | 249 | 249 | 249 | ns | at least 0 | routed logic, OpenROAD |
| Worst hold slack of the routed logic, slow and fast corners | the kit's slow and fast Liberty, 5% derate | 0.12 | 0.12 | 0.12 | ns | at least 0 | routed logic, OpenROAD |
| Violations left in the routed logic | the kit's slow and fast Liberty, 5% derate | 0 | 0 | 0 |  | at most 0 | routed logic, OpenROAD |
| Highest \|VDS\|, \|VGS\| or \|VGD\| of any thin-oxide MOS in the analog blocks over the whole calibration run, 1.2 V rating plus 10% | five corners, imbalance_ua -60, 7.5, 60 | 0.651 | 0.873 | 0.925 | V | at most 1.32 | extracted core, dac, output_stage, schematic elsewhere |
| Transimpedance at 10 MHz, STEP low less STEP high (extracted core) | five corners | 5.79 | 5.88 | 5.92 | dB | 5.5 to 6.5 | extracted core, dac, output_stage, schematic elsewhere |
| -3 dB bandwidth, STEP high (extracted core) | five corners | 2332 | 3024 | 3896 | MHz | at least 800 | extracted core, dac, output_stage, schematic elsewhere |
| Peaking above the 10 MHz transimpedance, STEP high (extracted core) | five corners | 0.111 | 0.159 | 0.270 | dB | at most 1 | extracted core, dac, output_stage, schematic elsewhere |
| Transimpedance from 10 kHz to 100 MHz, deviation from its 10 MHz value, STEP high (extracted core) | five corners | 0.111 | 0.132 | 0.158 | dB | at most 0.5 | extracted core, dac, output_stage, schematic elsewhere |
| Input-referred noise current, 1 MHz to 800 MHz, at DAC codes 0, 64 and 127, STEP high (.noise, extracted core) | five corners, code 0, 64, 127 | 120 | 132 | 149 | nA | at most 200 | extracted core, dac, output_stage, schematic elsewhere |
| Loop phase margin of the input stage and its dummy, STEP high (extracted core) | five corners | 67.3 | 70.0 | 95.6 | deg | at least 45 | extracted core, dac, output_stage, schematic elsewhere |
| Input-referred DC imbalance after a search with STEP high, taken with STEP high, +60 uA | ff_cold, ss_hot, tt, imbalance_ua 60, step 1 | 0.139 | 0.164 | 0.369 | uA | at most 2 | extracted core, dac, output_stage, schematic elsewhere |
| Input-referred DC imbalance after a search with STEP high, taken with STEP high, -60 uA | ff_hot, ss_cold, imbalance_ua -60, step 1 | 0.0843 |  | 0.510 | uA | at most 2 | extracted core, dac, output_stage, schematic elsewhere |
| Input-referred DC imbalance after a search with STEP high, taken with STEP high, +60 uA, fixed-seed mismatch at typical | tt, imbalance_ua 60, step 1, 8 mismatch samples | 0.128 |  | 0.593 | uA | at most 2 | extracted core, dac, output_stage, schematic elsewhere |
| Input-referred DC imbalance after a search with STEP high and STEP then switched low, +60 uA | ff_cold, ss_hot, tt, imbalance_ua 60, step 1 | 0.046 | 0.365 | 0.595 | uA | at most 2 | extracted core, dac, output_stage, schematic elsewhere |
| Input-referred DC imbalance after a search with STEP high and STEP then switched low, -60 uA | ff_hot, ss_cold, imbalance_ua -60, step 1 | 0.246 |  | 0.755 | uA | at most 2 | extracted core, dac, output_stage, schematic elsewhere |
| Input-referred DC imbalance after a search with STEP high and STEP then switched low, +60 uA, fixed-seed mismatch at typical | tt, imbalance_ua 60, step 1, 8 mismatch samples | 0.0497 |  | 1.69 | uA | at most 2 | extracted core, dac, output_stage, schematic elsewhere |
| Ideal-plant testbench on the routed netlist of the flow, failed checks | no analog corner | 0 | 0 | 0 |  | at most 0 | routed netlist, Icarus |
| Reset test on the routed netlist of the flow, outputs unknown after reset | no analog corner | 0 | 0 | 0 |  | at most 0 | routed netlist, Icarus |
| Real-number model against the whole receiver, transimpedance at 10 MHz, STEP high | five corners | 0.014 | 0.0154 | 0.0155 | dB | at most 0.5 | model against transistors, extracted core, dac, output_stage, schematic elsewhere |
| Input current for 1 dB compression, STEP high over STEP low, out of IN and into IN (core and output stage) | five corners | 1.95 | 1.98 | 1.99 |  | at least 1.8 | chain of the core and output stage, extracted core, dac, output_stage, schematic elsewhere |
| Transimpedance at 10 MHz in the package testbench, at the 100 ohm load on the board (extracted core, DAC and output stage) | five corners | 74.2 | 75.3 | 76.0 | dBohm | at least 70 | extracted core, dac, output_stage, schematic elsewhere |
| -3 dB bandwidth in the package testbench (extracted core, DAC and output stage) | five corners | 1751 | 2221 | 2681 | MHz | at least 800 | extracted core, dac, output_stage, schematic elsewhere |
| Peaking above the 10 MHz transimpedance in the package testbench (extracted core, DAC and output stage) | five corners | 0.103 | 0.131 | 0.410 | dB | at most 1 | extracted core, dac, output_stage, schematic elsewhere |
| Transimpedance from 10 kHz to 100 MHz, deviation from its 10 MHz value, in the package testbench (extracted core, DAC and output stage) | five corners | 0.103 | 0.126 | 0.153 | dB | at most 0.5 | extracted core, dac, output_stage, schematic elsewhere |
| Highest impedance from the die's VCC to its VSS through the package, 1 MHz to 2 GHz, receiver biased (extracted core, DAC and output stage) | five corners | 7.85 | 8.19 | 8.85 | ohm | at most 12 | extracted core, dac, output_stage, schematic elsewhere |
<!-- specification table: end -->

Every row is taken with STEP low, the specification's step, unless its description says STEP high. The rows of STEP high are the receiver's own, with the limits of the specification's rows where they have a counterpart, and a step of 5.5 to 6.5 dB and 1.8 times the input range for the step itself.

The transistor-level figures are taken at the five corners below, unless a row names fewer, with the core (both input stages, R_inj, C_byp, C_dum, R_ref, C_ref and the gain stage) and the DAC simulated from their extracted layouts with capacitance only, the output stage from its extracted layout with its wiring resistance, and the other blocks, the decoupling among them, from their schematics. The typical corner tt has VCC at 2.5 V, VDDL at 1.2 V and 27 C. The slow corners ss_hot and ss_cold have VCC at 2.375 V and VDDL at 1.08 V, at 85 C and -10 C, with the kit's wcs resistors, capacitors and HBTs. The fast corners ff_cold and ff_hot have VCC at 2.625 V and VDDL at 1.32 V, at -10 C and 85 C, with the bcs resistors, capacitors and HBTs. Each photodiode is modelled as a current source with 50 fF across it and 5 ohm in series, and IN carries 150 fF of pad capacitance for each photodiode. The load is 100 ohm between OUTP and OUTN with 150 fF from each output pad to VSS. IBIAS is 100 uA from an ideal source in the testbench, and CLK runs at 1 MHz. The whole-receiver transients (the calibration rows, thin_oxide and the model's receiver deck) put the package's 0.2 ohm in each of VCC, VSS, VDDL, IN, OUTP and OUTN, with the supplies, the pair with its pads and the load on the board side. The package rows add 1 nH to each of those resistances (see "Package" under the application information).

### Crossed corners

The specification's ranges also allow corners in which process, passives and supplies do not move together: ss_cold_high (slow, wcs, VCC 2.625 V, VDDL 1.08 V, -10 C), ff_hot_low (fast, bcs, VCC 2.375 V, VDDL 1.32 V, 85 C), ss_hot_bcs (slow MOS and HBTs with bcs passives, VCC 2.375 V, VDDL 1.32 V, 85 C) and ff_cold_wcs (fast MOS and HBTs with wcs passives, VCC 2.625 V, VDDL 1.08 V, -10 C). `make crossed` on commit f997d6b ran every block's shortest testbench there, outside CI, with the core, the DAC and the output stage extracted with capacitance only and without the package's resistance or the decoupling, which came later. Every copied row of the specification was met at every crossing. The closest figure was the highest VCE, 1.489 V at ss_cold_high and -60 uA, in the gain stage's base-current replica. At ss_hot_bcs the DAC at CODE 127 with the half step sinks 64.24 uA, the least full scale of the crossings. The crossed-corner design note gives every figure.

### Power

The power row counts VCC and VDDL at tt with the clock running, from the power testbench, in which the search logic runs as RTL, so VDDL carries the kit buffers and the level shifters but not the logic's own cells.

<!-- logic power: begin -->
The search logic itself draws an estimated 2.69 uW from VDDL at 1 MHz, from the power report of the OpenROAD flow in the flow testbench of the same run.
<!-- logic power: end -->

### Real-number model

The model (`model/neebal_model.sv`) gives the differential output as a two-pole response to the net input current, after a limiter whose two sides compress where the transistors do, out of IN and into IN. It adds a seeded input noise current shaped like the receiver's (a white level, a flicker corner, a shelf near 3 MHz from the dummy stage and a term that rises with frequency), the receiver's input offset, the DAC's fixed source, seven weights and half step, and the comparator's offset at the output pins. STEP selects one of two sets of gain, poles, limiter, noise and offset, and the DAC and comparator are shared. The model testbench takes each parameter from short block runs at the corner in both steps (the core and output stage for gain, poles and the limiter, a .noise run from 10 kHz to 6 GHz, the offset testbench with the DAC disabled, each DAC bit alone, and the comparator's offset testbench), then compares the model's transimpedance at 10 MHz with that of the whole receiver as integrated, in each step. It also compares the second and third harmonics of a 40 uA fringe at 10 MHz with a transistor transient, and the model's output noise with the .noise output density in two bands. The natural frequency is where the chain's phase has fallen 90 degrees below its value at 10 MHz, and the quality factor is the magnitude there over the 10 MHz value.

<!-- model figures: begin -->
Run: the signoff run that make check made in a fresh clone of commit 5a391af (13 minutes of wall time and 70 CPU-minutes on eight cores), with the core and the DAC extracted from their layouts with capacitance only, the output stage extracted with its wiring resistance and the other blocks on their schematics, at every corner unless a row names fewer, with 8 mismatch samples for residual_mismatch, residual_low_mismatch and residual_switched_mismatch and 30 for gain_match, model testbench.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Transimpedance at 10 MHz, whole receiver, STEP low | 75.3 | 75.2 | 76.0 | 75.0 | 74.2 | dBohm |
| Transimpedance at 10 MHz, model, STEP low | 75.3 | 75.2 | 76.0 | 75.0 | 74.2 | dBohm |
| Transimpedance at 10 MHz, whole receiver, STEP high | 69.4 | 69.4 | 70.2 | 69.1 | 68.3 | dBohm |
| Transimpedance at 10 MHz, model, STEP high | 69.4 | 69.4 | 70.1 | 69.1 | 68.3 | dBohm |
| Natural frequency of the two poles, STEP low | 1934 | 1540 | 1704 | 2418 | 2158 | MHz |
| Natural frequency of the two poles, STEP high | 2305 | 1846 | 2028 | 2867 | 2582 | MHz |
| Quality factor of the two poles, STEP low | 0.893 | 0.834 | 0.877 | 0.951 | 0.898 |  |
| Quality factor of the two poles, STEP high | 0.892 | 0.856 | 0.869 | 0.931 | 0.915 |  |
| White input noise density, STEP low | 3.49 | 3.74 | 3.15 | 3.38 | 3.96 | pA/rtHz |
| White input noise density, STEP high | 4.43 | 4.70 | 3.99 | 4.32 | 5.04 | pA/rtHz |
| Flicker corner of the input noise, STEP low | 0.117 | 0.321 | 0.149 | 0.061 | 0.088 | MHz |
| Frequency at which the rising noise equals the white, STEP low | 1.44 | 1.22 | 1.24 | 1.72 | 1.64 | GHz |
| Output noise, model over transistors, 1 to 800 MHz, STEP low | -0.07 | -0.12 | 0.03 | -0.09 | -0.24 | dB |
| Output noise, model over transistors, 1 to 800 MHz, STEP high | 0.05 | -0.02 | 0.15 | -0.01 | -0.13 | dB |
| Output noise, model over transistors, 122 kHz to 1 GHz, STEP low | -0.02 | -0.10 | 0.02 | -0.03 | -0.18 | dB |
| Receiver offset at the input, DAC disabled, STEP low | 0.194 | 0.120 | 0.161 | 0.213 | 0.238 | uA |
| Receiver offset at the input, DAC disabled, STEP high | 0.385 | 0.213 | 0.317 | 0.424 | 0.469 | uA |
| Comparator offset at the output pins | -0.002 | -0.002 | -0.002 | -0.002 | -0.002 | mV |
| DAC current at CODE 0 | 65.5 | 65.1 | 65.2 | 65.7 | 65.7 | uA |
| DAC current at CODE 127 | -64.3 | -64.0 | -64.1 | -64.4 | -64.4 | uA |
| Input for 1 dB compression, current out of IN, STEP low | 56.5 | 56.6 | 54.5 | 57.4 | 58.8 | uA |
| Input for 1 dB compression, current into IN, STEP low | 51.3 | 51.4 | 49.7 | 52.2 | 53.3 | uA |
| Input for 1 dB compression, current out of IN, STEP high | 112 | 110 | 107 | 114 | 116 | uA |
| Input for 1 dB compression, current into IN, STEP high | 102 | 101 | 98.8 | 104 | 106 | uA |
| Second harmonic of a 40 uA fringe at 10 MHz, transistors, STEP low | -50.3 | -52.9 | -52.2 | -50.0 | -49.7 | dBc |
| Second harmonic of a 40 uA fringe at 10 MHz, model, STEP low | -47.6 | -49.0 | -48.7 | -48.5 | -47.7 | dBc |
| Third harmonic of a 40 uA fringe at 10 MHz, transistors, STEP low | -37.4 | -37.0 | -36.8 | -37.9 | -38.0 | dBc |
| Third harmonic of a 40 uA fringe at 10 MHz, model, STEP low | -36.7 | -36.6 | -36.3 | -37.4 | -37.2 | dBc |
| Harmonics of a 5 uA fringe at 10 MHz, model, STEP low | -94.2 | -92.2 | -103 | -98.1 | -87.9 | dBc |
<!-- model figures: end -->

## Pin description

| Pin | Direction | Domain | Description |
|---|---|---|---|
| IN | input | VCC | Common node of the photodiode pair. Current into IN is positive. |
| OUTP, OUTN | output | VCC | Differential output, back-terminated in 50 ohm on each side. OUTP - OUTN rises for current into IN. |
| IBIAS | input | VCC | Bias reference, 100 uA into the pin. |
| CLK | input | VDDL | Calibration clock, 1 MHz. |
| RST_N | input | VDDL | Asynchronous reset, active low. Holds CODE at 64, DONE and HALF low and the DAC off. |
| CAL | input | VDDL | A rising edge starts the search. It is synchronised to CLK on the chip. |
| STEP | input | VDDL | High selects the lower transimpedance step. An up shifter holds the step low while VDDL is absent. |
| CODE[6:0] | output | VDDL | DAC code, the result of the last search. |
| DONE | output | VDDL | High from the end of a search until the next reset or the start of the next search. |
| VCC | supply | | Analog supply, 2.5 V. |
| VDDL | supply | | Logic supply, 1.2 V. |
| VSS | supply | | Ground of both supplies. |

## Typical performance curves

![Transimpedance against frequency](transimpedance.png)

*Transimpedance at the five corners with STEP low (solid) and STEP high (dashed), from the ac testbench run by `make plots` in a fresh clone of commit 901a8da, transistors with the core, the DAC and the output stage extracted from their layouts and the other blocks on their schematics (generator `doc/plots/transimpedance.gp`).*

![Input-referred noise current density against frequency](input-noise.png)

*Input-referred noise current density at tt, STEP low, and CODE 0, 64 and 127, each with the imbalance that its code cancels, from the noise testbench run by `make plots` in a fresh clone of commit 901a8da, transistors with the core, the DAC and the output stage extracted from their layouts and the other blocks on their schematics (generator `doc/plots/input-noise.gp`).*

![Calibration transient](calibration.png)

*Power-up and search at tt, STEP low, under +60 uA of imbalance, with a 5 uA fringe at 100 MHz from 11.5 us, from the calibration testbench run by `make plots` in a fresh clone of commit 901a8da, transistors with the core, the DAC and the output stage extracted from their layouts, the other blocks on their schematics and the search logic as RTL (generators `doc/plots/calibration.tcl` and `doc/plots/calibration.gp`).*

![DAC transfer](dac-transfer.png)

*DAC current into IN against CODE, HALF low, from the DAC record of `make records` in a fresh clone of commit 901a8da, on the real-number model at tt (generator `doc/plots/dac-transfer.gp`).*

![Depth profile](depth-profile.png)

*Depth profile of a chirped fringe from seven reflectors on bin centres, the strongest at 10 MHz the largest fringe within 1 dB of compression (61.7 uA) and the others 21 to 72 dB below it, 16384 samples at 2 GS/s under a Hann window over the whole record (bin 122.07 kHz, noise bandwidth 183.1 kHz), with the model's input noise (blue) and without it (orange), from the fringe record of `make records` in a fresh clone of commit 901a8da, on the real-number model at tt with STEP low (generator `doc/plots/depth-profile.gp`). Depth is proportional to fringe frequency for a sweep that is linear in wavenumber.*

### Records on the model

The records below are too long for CI and run on the real-number model with its parameters from a model testbench run at tt. The calibration record runs the search RTL against the model, with the model's noise, at every imbalance from -64 to +64 uA in 1 uA steps.

<!-- records: begin -->
Run: make records in a fresh clone of commit 5a391af.

| Record | Value | Unit |
|---|---|---|
| DAC step, average over 127 codes | 1.02 | uA |
| DAC differential nonlinearity, largest | 0.039 | LSB |
| DAC integral nonlinearity against the end points, largest | 0.020 | LSB |
| DAC monotonic (1 for yes) | 1 |  |
| Imbalances calibrated, -64 to +64 uA in 1 uA steps, STEP low | 129 |  |
| Imbalances left with more than 2 uA or with no DONE, STEP low | 0 |  |
| Largest residual within +-60 uA, STEP low | 0.797 | uA |
| Imbalances calibrated, -64 to +64 uA in 1 uA steps, STEP high | 129 |  |
| Imbalances left with more than 2 uA or with no DONE, STEP high | 0 |  |
| Largest residual within +-60 uA, STEP high | 0.988 | uA |
| Tolerable drift of the imbalance from CAL to DONE, STEP low | 0.15 | uA/us |
| Largest residual at that drift | 1.61 | uA |
| Largest residual at the next rate of the record | -2.05 | uA |
| Depth profile bin width | 0.122 | MHz |
| Noise bandwidth of a bin, Hann window over the record | 183 | kHz |
| Largest fringe within 1 dB of compression, 10 MHz, STEP low | 61.7 | uA |
| Depth profile dynamic range, that fringe over the mean noise power of a bin | 81.0 | dB |
| Largest spur of the noiseless record, re the strongest reflector | -26.2 | dB |
| Frequency of that spur | 30.0 | MHz |
<!-- records: end -->

## Theory of operation

### Input stage and dummy

The input stage is a shunt-feedback transimpedance stage. Its common-emitter transistor Q1 (eight npn13G2 in parallel) takes the input current at its base, and a cascode above Q1 keeps Q1's collector-base capacitance out of the feedback path. The collector load R_C sets Q1 at about 2 mA. R_F returns the stage's output X to IN through the FB pin of the core, which the top level ties to IN. R_B from IN to VSS makes X a VBE multiplier at about 1.55 VBE, so that Q1 and its cascode share the forward base-collector bias. The cascode's base line VCB comes from a VBE multiplier in the bias block at about 1.78 VBE, fed from VCC alone. No capacitor is placed across R_F, because the cascode damps the loop without one, and any capacitance from X to FB costs bandwidth. The layout therefore keeps the X and FB wires apart.

A dummy input stage, identical to the signal stage, has its input INR loaded by C_dum, a cap_cmim that copies the two photodiodes and their pads. Its output XR is filtered by R_ref and C_ref into XF, which follows the quiescent level of X over process, supply and temperature but carries no signal.

### Gain stage

The gain stage is a differential pair of npn13G2 (eight instances a side) with emitter degeneration R_E between split tails, npn cascodes and rppd loads to VCC. X drives one side and XF the other, so the stage amplifies X against its own quiescent level, and OUTP - OUTN rises for current into IN. The cascodes' base line VCASC is a resistor divider from VCC at about VCC - 0.38 V, which stands whether IBIAS is present or not. A replica of one pair device returns the pair's base current into XF, so R_ref carries no DC current. The replica's thin-oxide tail sits under a thick-oxide cascode whose gate is on XF, so the tail stays within its rating while IBIAS is absent.

### Lower transimpedance step

Each input stage, the dummy alike, holds a second R_F and a second R_B, each equal to the first and each in series with an sg13_hv NMOS switch. STEP high closes all four switches, so R_F and R_B halve together, the transimpedance falls by about 5.9 dB, and X keeps its level within 16 mV, the same in both stages, so the gain stage sees no shift (operating points of the schematic and the extracted core at the five corners, in the design note on the lower step's switches). R_F's switch (40 um) sits at its FB end, where its source is near IN and its gate drive is largest, and keeps under 2.6% of R_F at every corner. R_B's switch (10 um) sits at its VSS end. A 10 fF cap_cmim across each second R_F damps the lower step, whose loop crosses over higher than the upper step's, and hangs from X through an open switch in the upper step. STEP reaches the switches through an eleventh up shifter, so the receiver is in the upper step while VDDL is absent.

In the lower step the receiver takes about twice the input current before it compresses, because the input stage's headroom and the gain pair's degeneration limit the output, not the input. The input noise rises by about 25%, because R_F and R_B each add about the square root of 2 more and the gain stage's share doubles. The receiver's own offset about doubles too, because the gain and output stages' offsets refer to the input through half the transimpedance. The DAC and the search are the same in both steps.

### Output stage

Emitter followers (four instances a side) drive OUTP and OUTN through the back-termination resistors R_BT. Each R_BT is 31 ohm (rppd, l = 0.92 um), because a follower's own output resistance of 14 to 20 ohm and about 3.7 ohm of metal and vias between the emitters and the pad complete the 50 ohm of each side. The followers' collectors share one resistor R_CC that carries a constant 10 mA, which keeps the followers' VCE low when the gain stage is fully steered. The pull-down sinks are thick-oxide NMOS with source degeneration, so that no HBT sees the full supply while IBIAS is absent.

### Decoupling

The receiver carries its own decoupling from VCC to VSS: ten units, each a cap_cmim of 58 by 58 um in series with an rppd of 70 ohm, 50.5 pF with 7.0 ohm in series at typical (`cells/decoupling.spice`). Without it the signal current returns from the input stage through the VSS bond wire to the photodiodes' rails on the board, and IN moves against those rails. The series resistance is near the square root of the supply bond wires' 2 nH over the bank's 50 pF, so the bank and the wires form no resonance (undamped they would resonate near 500 MHz with a Q of about 16), and the die's supply impedance has a broad maximum of about 9 ohm near 600 MHz instead. The bank takes 0.0336 mm2 of MIM and is not drawn yet.

### Imbalance cancellation

The DAC adds (64 - CODE) steps into IN. It holds a fixed source of 64 steps and seven binary-weighted npn13G2 sinks with rsil emitter degeneration, all set by one reference of sixteen units that the bias block feeds with 21/16 of IBIAS (IBD, 131.25 uA), so a step is 1.0254 uA by design. The reference, the fixed source's npn copy and bits 6 to 3 are built from one unit, an npn13G2 over 1740 um of rsil at 8 uA, and IBD's mirror is cascoded so that its ratio does not depend on the drain voltages. HALF adds a 0.5 uA sink, and EN low switches off the reference and the fixed source, so the DAC then injects nothing. The DAC's output DACN reaches IN through R_inj, an rppd resistor, and DACN is bypassed to VSS by C_byp, a cap_cmim. IN therefore sees a resistor to AC ground and no coupling capacitor, and the receiver has no low-frequency corner.

### Comparator and level shifters

A clocked comparator sits on OUTP and OUTN behind isolation resistors of about 4.9 kohm each. Its thick-oxide input pair runs from a weak clocked tail, so the pair integrates in weak inversion before the regenerative latch engages and the latch's own offsets are reduced. The latch nodes and the tail are precharged to VCC while the comparator's clock is low, and a NOR set-reset latch holds the decision through the precharge. A non-inverting down shifter passes the decision to the logic as CMP. Up shifters carry CODE, HALF, EN and the comparator clock from VDDL to VCC, and each forces its output low while VDDL is absent.

### Search logic

The search logic runs on VDDL. It is written as RTL, with the kit's clock-gating cell and one kit NOR gate instantiated for the comparator clock. CAL passes a two-flop synchroniser and an edge detector, and the search starts on the third rising CLK edge after CAL rises. The search then sets one trial bit per CLK cycle from the most significant. The trial bit is set on a rising CLK edge, the comparator is clocked on the falling edge, and the logic keeps the bit on the next rising edge when OUTP is above OUTN, because more sink is then needed. The comparator latches its decision half a cycle before the edge that samples it, so CMP needs no synchroniser. After the seventh decision DONE and HALF rise. HALF centres the residual, because the search truncates and would otherwise leave up to 1 uA of one sign. The search ends near CODE = 64 plus the imbalance in microamps.

The comparator's clock is the inverted CLK, passed by the kit's latch-based clock-gating cell (sg13g2_lgcp_1) only while a search is running. Its latch is open while CLK is high, when the gate signal changes, so the start and the end of a search never cut a clock pulse short. Only an assertion of RST_N during a decision cuts one, which is harmless because the decision is then discarded. RST_N forces the gating cell's clock input low while the gate signal is cleared, so the comparator's clock is stopped in reset whether CLK runs or not, and it stops again after DONE so that the comparator disturbs nothing during imaging.

### Layout

The core, the DAC and the output stage are drawn from the kit's PCells by the scripts in `layout/`, and every row of the specification table simulates them from their extracted layouts. The core and the DAC are extracted with capacitance only. The output stage is extracted with its wiring resistance too, because its output impedance is a sum of resistances of a few ohms, of which the metal and vias from the emitters to each pad are about 3.7 ohm. The bias block, the comparator, the level shifters and the decoupling are simulated from their schematics with estimated wire loads. In all three drawn blocks every part of the N+Activ outside NWell lies within 20 um of a substrate tie (the kit's LU.b), which each layout script measures before it writes its GDS.

| Block | Size | Matching |
|---|---|---|
| core | 727 by 186 um, 0.135 mm2 | both input stages' Q1 in one common-centroid group, the gain pair in another, matched resistor pairs side by side with dummies, the second R_F and R_B of the lower step among them, its four switches side by side |
| DAC | 436 by 618 um, 0.270 mm2 | the reference, the fixed-source copy and bits 6 to 3 as one unit in two rows, the second the first turned about the centre, with dummy units at the ends |
| output stage | 90.5 by 74.5 um, 0.0067 mm2 | followers interleaved ABBA BAAB, so that both sides' emitter buses, back-terminations and straps to the pads are mirror images, sinks at the stage's edges |

![core layout](core-layout.png)

![DAC layout](dac-layout.png)

![output stage layout](output-stage-layout.png)

## Application information

### Supply sequencing and supply rejection

VCC must take at least 0.5 us to rise from 0 V to its full value, at power-up and when it returns after a dip. A faster rise can take HBTs of the gain and input stages above the specification's 1.5 V collector-emitter limit. Every supply order simulated so far brings the receiver up and ends the search at the same code: VCC first or together with the others (the calibration, start-up and power testbenches), IBIAS first, VDDL first, VDDL and then IBIAS both ahead of VCC, and a VCC ramp of 100 us. While VDDL is absent the up shifters hold every DAC bit, HALF, EN and the comparator clock low, and both cascode lines are fed from VCC alone, so they stand before IBIAS starts. RST_N must still be held low until all three are present (see below). The calibration testbench brings up VCC, then VDDL, then IBIAS, and its vce and thin_oxide rows cover the windows in which VDDL or IBIAS is still missing. The other orders, and dips of VCC after DONE, were run by `make orders ORDERS_CORNERS=tt,ff_hot` at +60 uA of imbalance on commit f997d6b, with the core, the DAC and the output stage extracted with capacitance only and without the package's resistance or the decoupling, which came later. The thin-oxide column covers the thin-oxide MOS of the analog blocks, but not the inverters at the up shifters' inputs, which switch between VSS and VDDL like the logic. On the edges of the code lines they see up to 1.359 V (ff_cold, with VDDL at its 1.32 V maximum, in the signoff run of commit 2da5b2b), as the kit's own cells on VDDL do.

| Case | Corner | Final CODE | Highest VCE (V) | Highest thin-oxide voltage (V) |
|---|---|---|---|---|
| IBIAS, then VCC, then VDDL | tt | 122 | 1.205 | 0.467 |
| IBIAS, then VCC, then VDDL | ff_hot | 122 | 1.243 | 0.450 |
| VDDL, then VCC, then IBIAS | tt | 122 | 1.351 | 0.624 |
| VDDL, then VCC, then IBIAS | ff_hot | 122 | 1.280 | 0.636 |
| VDDL, then IBIAS, then VCC | tt | 122 | 1.205 | 0.467 |
| VDDL, then IBIAS, then VCC | ff_hot | 122 | 1.242 | 0.450 |
| VCC ramped over 100 us, then VDDL, then IBIAS | tt | 122 | 1.205 | 0.747 |
| VCC ramped over 100 us, then VDDL, then IBIAS | ff_hot | 122 | 1.306 | 0.663 |

After DONE, VCC was taken down to 2.0 V, or to 0 V, for 0.5 us while VDDL and IBIAS stayed. In every case CODE held, and the output came back to within 1 uA, input-referred, of its level before the dip.

| Dip of VCC | Corner | CODE held | Highest VCE (V) | Highest thin-oxide voltage (V) |
|---|---|---|---|---|
| to 2.0 V | tt | yes | 1.351 | 0.653 |
| to 2.0 V | ff_hot | yes | 1.300 | 0.655 |
| to 0 V for 0.5 us, back over 0.5 us | tt | yes | 1.351 | 0.653 |
| to 0 V for 0.5 us, back over 0.5 us | ff_hot | yes | 1.300 | 0.655 |

Ripple on VCC reaches the differential output as below, at CODE 64 with no imbalance (the supply-rejection testbench of `make orders`, run at the five corners by `signoff sim` on commit 50b7391, drawn blocks extracted). The input-referred figure is the output ripple over the transimpedance at the same frequency. At low frequency the dummy input stage carries the same ripple as the signal stage, and the gain stage rejects it as common mode. Above the corner of R_ref and C_ref, about 3 MHz, the dummy's ripple no longer reaches XF, so about 20 nA appears at the input for every mV of ripple.

| Frequency | VCC to output, tt (dB) | Input-referred, tt (nA/mV) | Input-referred, worst corner (nA/mV) |
|---|---|---|---|
| 1 kHz | -61.2 | 0.15 | 0.20 (ss_hot) |
| 10 MHz | -19.0 | 19.4 | 24.6 (ss_hot) |
| 100 MHz | -16.8 | 24.4 | 29.5 (ss_hot) |

### Reset and calibration

RST_N must be held low until VCC, VDDL and IBIAS are present. While RST_N is low CODE is 64, DONE and HALF are low, and the DAC injects nothing. EN rises on the first rising CLK edge after RST_N is released. RST_N is released without a synchroniser, so it must not be released close to a rising CLK edge. The calibration testbench releases it 50 ns before one and the power testbench 300 ns before one. Its recovery time against CLK has not been characterised.

A rising edge of CAL then starts the search. CAL may rise at any time relative to CLK, but it must stay high for at least two CLK periods, because a pulse that falls before the next rising CLK edge never reaches the synchroniser and is lost. A CAL that is held high through reset counts as a rising edge, so a search starts after RST_N is released. From idle, DONE rises on the tenth rising CLK edge after CAL rises, and CODE then holds the result until the next reset or the start of the next search. A new rising edge of CAL restarts the search from CODE 64, but DONE and CODE of the earlier search stand until the third rising CLK edge after CAL, and a search that was about to end may still raise DONE in that window. After raising CAL, the host must therefore wait for DONE to fall and then to rise again.

The host calibrates in the step that it images with. A search made with STEP high left 0.593 uA at most with STEP high, over the five corners' runs and 8 mismatch samples at +60 uA (rows residual_low, residual_low_negative and residual_low_mismatch in the signoff run of the specification table). The same trims with STEP then switched low left up to 1.69 uA (row residual_switched_mismatch), because the offsets of the two steps differ: the change when STEP falls spread 0.54 uA sigma about -0.12 uA over these 8 samples, and 1.06 uA sigma about -0.49 uA over an earlier draw of the same devices, in which 2 of the 8 samples left more than 2 uA (`runs/residual-switched/record.md`). A trim carried from one step to the other can therefore leave more than the 2 uA of the specification, and the host searches again after it switches STEP. In the lower step the DAC's range at +/-60 uA is short of 3 sigma of the receiver's offset and the DAC's error by up to 0.73 uA (`make mismatch`, attempt 8 under `runs/dac-range-offset/`, on commit 68dbf3a, before the output stage's resistive extraction, which was not rerun), which then stays as residual.

The photocurrents must be still during the search. The comparator decides on the DC output, so a fringe or a change of the pair's imbalance between the third rising CLK edge after CAL and DONE enters its decisions, and the search may then end at a wrong code. The imbalance may drift by 0.15 uA/us at most from CAL to DONE: the drift record of `make records` (real-number model at tt, STEP low, on commit 5a391af) leaves at most 1.61 uA at that rate over imbalances from -60 to +60 uA, and 2.05 uA at 0.20 uA/us, for a search that starts near zero and crosses the mid-scale code. The same record on commit 9c73de2, whose model parameters differ from these by 0.11% at most, left 1.80 uA at 0.20 uA/us, so the worst search at 0.20 uA/us lies within a few tenths of a microamp of the limit and a small change of the receiver moves it across. In the calibration testbench the fringe starts 1 us after DONE. During the search the output steps with every trial, by up to the untrimmed imbalance times the transimpedance.

The search is tested at imbalances of -60, +7.5 and +60 uA into IN. With HALF set after a search, the DAC's range is +63.5 steps at CODE 0 to -63.5 steps at CODE 127, about +/-65 uA with the designed step of 1.0254 uA.

### Load

The outputs are meant for a floating 100 ohm differential load, with 150 fF from each output pad to VSS in the testbenches. The comparator stays connected to OUTP and OUTN and loads them during imaging, with its clock stopped.

A common-mode current drawn from the outputs flows through the followers and the shared collector resistor R_CC, which lowers the followers' collectors. The load testbench of `make orders` (run at the five corners by `signoff sim` on commit 50b7391, drawn blocks extracted) draws it from the centre of the load and finds where the base-collector junction of a follower reaches 0.3 V of forward bias. During the search, with up to 64 uA of net input, the gain stage is steered and that junction is already forward biased by 0.21 to 0.28 V with no common-mode load, so the load may draw at most 0.7 mA of common-mode current (0.77 mA at ss_cold and +64 uA). After calibration, at balance, the limit is 12 mA (12.09 mA at ss_cold). A load whose centre is tied to VSS through 50 ohm draws 10.7 to 15.3 mA, forward-biases the followers by up to 0.35 V (ff_hot), and must not be used. At these limits the followers' and the sinks' collector-emitter voltages stay under 1.38 V.

### IBIAS

IBIAS must be 100 uA into the pin from a reference current source. It feeds the gain stage's tails, the output stage's sinks and the DAC's reference, so an error in IBIAS scales the DAC's steps and range. The input stages are biased by their own resistors and do not depend on IBIAS.

### Package

The package rows (transimpedance_package to supply_impedance_package) are taken on the package testbench, `benches/package.sp`, at the five corners. It places 1 nH in series with 0.2 ohm in each of VCC, VSS, VDDL, IN, OUTP and OUTN, between the die and the board. Node 0 is the die's VSS. The supplies, the IBIAS reference, the photodiode pair with its rails and its two 150 fF pads, and the 100 ohm load with its pads are on the board and refer to the board's ground. The logic inputs come from the die's own logic and refer to node 0, with CODE at 64, HALF and EN high, and CMPCLK and STEP low. The transimpedance is taken at the load on the board. The die's supply impedance is the die's VCC over an AC current from its VSS into its VCC, from 1 MHz to 2 GHz, with the receiver biased. The whole-receiver transients (the calibration, order and model testbenches) carry the package's 0.2 ohm a pin with the same references, but not its inductance, which the package rows cover. In the design review's two-channel copy the inductance left the searches' codes unchanged and made each transient take about 1.5 times the CPU time; this receiver's transients were not run with it.

The die's supply impedance in the signoff run of commit 901a8da (package testbench, core and DAC extracted with capacitance only, output stage with its wiring resistance, other blocks on their schematics):

| Corner | 1 MHz (ohm) | 100 MHz (ohm) | 1 GHz (ohm) | Highest (ohm) | at (MHz) |
|---|---|---|---|---|---|
| tt | 0.40 | 1.37 | 7.60 | 8.19 | 632 |
| ss_hot | 0.40 | 1.37 | 7.70 | 7.85 | 726 |
| ss_cold | 0.40 | 1.37 | 7.75 | 7.87 | 743 |
| ff_cold | 0.40 | 1.36 | 7.52 | 8.82 | 590 |
| ff_hot | 0.40 | 1.36 | 7.51 | 8.85 | 590 |

Below about 10 MHz the die sees the two bond wires' 0.4 ohm, and above it their inductance, until the bank's 7 ohm takes over near 600 MHz. The package rows of the specification table give the transimpedance, bandwidth, peaking and flatness at the load in the same testbench.

![Die supply impedance through the package](supply-impedance.png)

*Impedance from the die's VCC to its VSS through the package at the five corners, receiver biased, from the package testbench run by `make plots` in a fresh clone of commit 901a8da, with the core and the DAC extracted with capacitance only, the output stage with its wiring resistance, and the other blocks on their schematics (generator `doc/plots/supply-impedance.gp`).*

The decoupling's damping leaves the transimpedance alone: with each unit's capacitor returned past its rppd, the package's peaking was still 0.33 dB at ff_cold (`signoff sim ... package` on commit dc104c7), but the supply impedance rose to 48.2 to 51.8 ohm near 514 MHz at the five corners (the planted fault decoupling_damping_left_out in the signoff run of commit 901a8da, caught by supply_impedance_package). The two 150 fF pads at IN belong to the photodiodes in this testbench. Input capacitance on the die's side of the IN bond wire resonates with it: with both pads moved there, referred to the die's VSS, the package testbench peaked 5.19 dB near 8.4 GHz at ff_cold (see the design note on the package's input pads). A chip that bonds the pair should keep the IN wire short and its pad small.

### Simulating neebal in a chip's testbench

The receiver is `cells/neebal.spice`, which instantiates one subcircuit a block. A chip's ngspice deck needs the kit's models, the leaf cells and then the levels above them, in this order:

1. The kit's corner libraries, one section each, as `signoff` writes them for a corner: `cornerMOSlv.lib`, `cornerMOShv.lib`, `cornerRES.lib`, `cornerCAP.lib`, `cornerHBT.lib` and `cornerDIO.lib` from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`, for example `.lib .../cornerHBT.lib hbt_typ` and `.lib .../cornerRES.lib res_typ` at typical, and `hbt_wcs`, `res_wcs` or `hbt_bcs`, `res_bcs` at the slow and fast corners.
2. The compiled OSDI models that those libraries call, loaded in `.spiceinit` or the deck's control block before the netlist is read: `psp103.osdi` for every MOS and `r3_cmc.osdi` for rppd and rsil, from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi` (the kit's own `.spiceinit` there loads both).
3. The leaf blocks that stay schematics: `cells/bias.spice`, `cells/comparator.spice`, `cells/upshift.spice`, `cells/downshift.spice` and `cells/decoupling.spice`.
4. The drawn blocks, either as extracted netlists or as schematics. `signoff extract signoff/core.toml core`, `signoff extract signoff/dac.toml dac` and `signoff extract signoff/output_stage.toml output_stage` write `build/extracted/core.spice`, `dac.spice` and `output_stage.spice`, flat subcircuits with the schematics' ports, with capacitance only for the core and the DAC and with resistance too for the output stage. The schematics are `cells/core.spice` with `cells/input_stage.spice` and `cells/gain_stage.spice`, `cells/dac.spice` and `cells/output_stage.spice`. Each block is included from one of the two, never both.
5. `cells/neebal.spice`, the top level.

The logic's ports (CODE6 to CODE0, HALF, EN, CMPCLK and CMP) and STEP are 1.2 V CMOS levels. The receiver expects them from the kit's standard cells on VDDL, as `benches/cosim.inc` drives them with sg13g2_buf_1 from the search RTL in d_cosim (`make rtl` builds its image). A chip with its own logic connects its synthesised search there instead.

For system simulation of the calibration and of long fringe records, `model/neebal_model.sv` is a real-number SystemVerilog model of the whole receiver. It reads its parameters at one corner from a file that `make model-parameters` writes (`tests/cases/model_tt.par` and the other four corners), and runs in Icarus with `-g2012`. Its limits are listed under "Real-number model".

## neebal_dual, the second channel

neebal_dual (`cells/neebal_dual.spice`) serves polarization-diverse OCT, in which each polarization has its own balanced photodiode pair and the image is the root of the sum of both channels' powers. It holds two complete receivers, A and B, each with its own core, DAC, output stage, comparator, shifters and decoupling, and its own VCC and VSS pins, so that no signal current of one channel shares a bond wire with the other. VDDL and STEP are shared. The two VSS nets meet on the board. One IBIAS pin feeds a split (`cells/split.spice`) that gives each channel's bias block its 100 uA, and one logic block (`rtl/neebal_dual_cal.sv`) runs both searches from one CAL synchroniser, so that they start, try their bits and raise DONE on the same CLK edges while each trims its own channel.

### Pins of neebal_dual

| Pin | Direction | Function |
|---|---|---|
| INA, INB | input | each channel's photodiode pair, as IN of the receiver |
| OUTPA, OUTNA, OUTPB, OUTNB | output | each channel's differential output for its own 100 ohm load |
| IBIAS | input | 100 uA into the pin, split to both channels |
| CLK, RST_N, CAL | input | shared by both searches, as for the receiver |
| STEP | input | selects the lower step in both channels |
| CODE_A[6:0], DONE_A, CODE_B[6:0], DONE_B | output | each channel's trimmed code and the end of its search |
| VCCA, VSSA | supply | channel A, and the split's NMOS side and the logic; VCCA rises from 0 V in 0.5 us or longer |
| VCCB, VSSB | supply | channel B; VCCB rises from 0 V in 0.5 us or longer |
| VDDL | supply | both channels' shifters and the logic |

Inside the dual's cell each channel keeps the receiver's logic ports (CODEA6 to CODEA0, HALFA, ENA, CMPCLKA and CMPA, and the same for B), which `benches/cosim_dual.inc` drives from the dual logic through one d_cosim instance.

### IBIAS split

The pin and each bias block's diode both sink current, so the split is an NMOS diode with two NMOS mirrors (80/8) that pull each channel's share through a PMOS turnaround (80/2) on that channel's own VCC. Every device stands on 0.25 V of rppd, and an rppd between each diode's gate and its drain brings the diode's drain 0.3 V nearer its mirror's, which centres the error left by the drain voltages over VCC's range (see the design note on the IBIAS split). A split error e scales that channel's DAC and moves both ends of its range by about 64.8 e uA. The row split_error holds the larger channel's error within 0.5% at every corner. A spread of 0.241% sigma (A) and 0.230% (B) came from 30 fixed-seed samples at tt (`make mismatch` on commit 9c092d9, schematic).

### Rows of neebal_dual

The dual's rows are the project's own, in `signoff/neebal_dual.toml`, with the specification's limits where a row of the receiver has a counterpart. The small-signal rows of each channel, the crosstalk and the gain match are taken on `benches/dual/package.sp` and `benches/dual/gain_match.sp`, which put 1 nH and 0.2 ohm in every pin of the dual (2 nH for crosstalk_2nh), with each channel's pair, pads and load on the board, both channels at CODE 64. The dual calibration (`benches/dual_calibration.tcl`) runs both channels and one simultaneous search with the package's 0.2 ohm a pin and the decoupling, without the inductance, at (A, B) = (+60, -60) uA at tt. The power counts VCCA, VCCB and VDDL at tt with the clock running.

<!-- dual table: begin -->
Run: the signoff run that make check made in a fresh clone of commit 5a391af (13 minutes of wall time and 70 CPU-minutes on eight cores), with the core and the DAC extracted from their layouts with capacitance only, the output stage extracted with its wiring resistance and the other blocks on their schematics, at every corner unless a row names fewer, with 8 mismatch samples for residual_mismatch, residual_low_mismatch and residual_switched_mismatch and 30 for gain_match.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Simulated on |
|---|---|---|---|---|---|---|---|
| Both searches around two models with independent mismatch, and against two ideal plants, failed checks | no analog corner | 0 | 0 | 0 |  | at most 0 | both searches' RTL and synthesised netlist around two models and two ideal plants, Icarus |
| Reset test of both searches on the RTL and the synthesised netlist, outputs unknown after reset | no analog corner | 0 | 0 | 0 |  | at most 0 | RTL and synthesised netlist, Icarus |
| Worst setup slack of the routed dual logic, slow and fast corners | the kit's slow and fast Liberty, 5% derate | 249 | 249 | 249 | ns | at least 0 | routed logic, OpenROAD |
| Worst hold slack of the routed dual logic, slow and fast corners | the kit's slow and fast Liberty, 5% derate | 0.11 | 0.11 | 0.11 | ns | at least 0 | routed logic, OpenROAD |
| Violations left in the routed dual logic | the kit's slow and fast Liberty, 5% derate | 0 | 0 | 0 |  | at most 0 | routed logic, OpenROAD |
| Two-ideal-plant testbench on the routed netlist of the dual's flow, failed checks | no analog corner | 0 | 0 | 0 |  | at most 0 | routed netlist, Icarus |
| Reset test on the routed netlist of the dual's flow, outputs unknown after reset | no analog corner | 0 | 0 | 0 |  | at most 0 | routed netlist, Icarus |
| Input-referred DC imbalance after one search of both channels, the larger of A's and B's, A at +60 uA and B at -60 uA | tt, imbalance_a_ua 60, imbalance_b_ua -60 | 0.374 | 0.374 | 0.374 | uA | at most 2 | extracted core, dac, output_stage, schematic elsewhere |
| Highest VCE of any HBT in either channel over the whole dual calibration run | tt, imbalance_a_ua 60, imbalance_b_ua -60 | 1.35 | 1.35 | 1.35 | V | at most 1.5 | extracted core, dac, output_stage, schematic elsewhere |
| Highest \|VDS\|, \|VGS\| or \|VGD\| of any thin-oxide MOS in either channel's analog blocks and the split over the whole dual calibration run | tt, imbalance_a_ua 60, imbalance_b_ua -60 | 0.879 | 0.879 | 0.879 | V | at most 1.32 | extracted core, dac, output_stage, schematic elsewhere |
| 5 uA fringe at 100 MHz on A after the search, A's output amplitude against A's transimpedance | tt, imbalance_a_ua 60, imbalance_b_ua -60 | 0.0011 | 0.0011 | 0.0011 | dB | at most 1 | extracted core, dac, output_stage, schematic elsewhere |
| Each channel's bias current against the IBIAS pin's 100 uA through the split, the larger of the two | five corners | 0.0181 | 0.0181 | 0.263 | % | at most 0.5 | split and two bias blocks, schematic |
| Channel A's transimpedance at 10 MHz in the package, at the 100 ohm load on the board (extracted core, DAC and output stage) | five corners | 74.2 | 75.3 | 76.0 | dBohm | at least 70 | extracted core, dac, output_stage, schematic elsewhere |
| Channel B's transimpedance at 10 MHz in the package, at the 100 ohm load on the board (extracted core, DAC and output stage) | five corners | 74.2 | 75.3 | 76.0 | dBohm | at least 70 | extracted core, dac, output_stage, schematic elsewhere |
| Channel A's -3 dB bandwidth in the package (extracted core, DAC and output stage) | five corners | 1749 | 2215 | 2669 | MHz | at least 800 | extracted core, dac, output_stage, schematic elsewhere |
| Channel B's -3 dB bandwidth in the package (extracted core, DAC and output stage) | five corners | 1750 | 2217 | 2673 | MHz | at least 800 | extracted core, dac, output_stage, schematic elsewhere |
| Channel A's peaking above its 10 MHz transimpedance in the package (extracted core, DAC and output stage) | five corners | 0.103 | 0.130 | 0.408 | dB | at most 1 | extracted core, dac, output_stage, schematic elsewhere |
| Channel B's peaking above its 10 MHz transimpedance in the package (extracted core, DAC and output stage) | five corners | 0.103 | 0.131 | 0.409 | dB | at most 1 | extracted core, dac, output_stage, schematic elsewhere |
| Channel A's transimpedance from 10 kHz to 100 MHz, deviation from its 10 MHz value, in the package (extracted core, DAC and output stage) | five corners | 0.103 | 0.126 | 0.153 | dB | at most 0.5 | extracted core, dac, output_stage, schematic elsewhere |
| Channel B's transimpedance from 10 kHz to 100 MHz, deviation from its 10 MHz value, in the package (extracted core, DAC and output stage) | five corners | 0.103 | 0.126 | 0.153 | dB | at most 0.5 | extracted core, dac, output_stage, schematic elsewhere |
| Channel A's input-referred noise current, 1 MHz to 800 MHz, in the package, the highest of DAC codes 0, 64 and 127 (.noise, extracted core, DAC and output stage) | five corners | 97.4 | 106 | 120 | nA | at most 200 | extracted core, dac, output_stage, schematic elsewhere |
| Channel B's input-referred noise current, 1 MHz to 800 MHz, in the package, the highest of DAC codes 0, 64 and 127 (.noise, extracted core, DAC and output stage) | five corners | 97.4 | 106 | 120 | nA | at most 200 | extracted core, dac, output_stage, schematic elsewhere |
| B's output over A's for a signal on A, and the reverse, highest from 1 MHz to 800 MHz, 1 nH and 0.2 ohm a pin (extracted core, DAC and output stage) | five corners | -89.6 | -88.5 | -85.9 | dB | at most -40 | extracted core, dac, output_stage, schematic elsewhere |
| B's output over A's for a signal on A, and the reverse, highest from 1 MHz to 800 MHz, 2 nH and 0.2 ohm a pin (extracted core, DAC and output stage) | five corners | -80.3 | -79.1 | -76.9 | dB | at most -40 | extracted core, dac, output_stage, schematic elsewhere |
| Transimpedance of channel A against channel B at 10 MHz in the package, fixed-seed mismatch at typical (extracted core, DAC and output stage) | tt, 30 mismatch samples | 0.00371 |  | 0.173 | dB | at most 0.5 | extracted core, dac, output_stage, schematic elsewhere |
| Power of both channels from VCCA, VCCB and VDDL, clocks running after reset, logic as RTL | tt | 90.2 | 90.2 | 90.2 | mW | at most 190 | extracted core, dac, output_stage, schematic elsewhere |
<!-- dual table: end -->

The crosstalk rows hold with the two channels' VSS nets apart on the die and an ideal board ground. On a die the substrate joins the two nets, and the rows' testbench does not carry that path. In a copy of the ss_hot deck (commit b6339c1) a resistor from VSSA to VSSB gave these values of the crosstalk from A to B at 800 MHz, so the -40 dB holds only while the two channels' grounds stay more than about 3 ohm apart with 1 nH wires and about 11 ohm apart with 2 nH wires. With the two nets joined, the same copy at tt read -40.4 dB with 1 nH and -36.9 dB with 2 nH (`signoff sim ... dual_package --corner tt` on commit 950766c). The resistance between the channels' substrate taps is to be extracted when the channels are assembled, and this stands in the open items.

| VSSA to VSSB on the die | 1 nH a pin | 2 nH a pin |
|---|---|---|
| apart (the rows) | -85.9 dB | -76.9 dB |
| 100 ohm | -61.2 dB | -55.0 dB |
| 30 ohm | -51.5 dB | -45.6 dB |
| 10 ohm | -44.4 dB | -39.3 dB |
| 3 ohm | -40.2 dB | not run |
| joined | -38.2 dB | -35.2 dB |

![Crosstalk between the channels](crosstalk.png)

*The undriven channel's differential output over the driven one's, both directions, with 1 nH and 2 nH a pin, at tt, from the dual package testbench run by `make plot-crosstalk` on commit 196fdc4, with the core and the DAC extracted with capacitance only, the output stage with its wiring resistance, and the other blocks on their schematics (generator `doc/plots/crosstalk.gp`).*

### Other corners and pairs

`make dual-corners` runs the dual calibration where CI does not: (+60, -60) uA at ss_hot, ss_cold, ff_cold and ff_hot, and the pairs (-60, +7.5) and (+7.5, +60) uA at tt. It ran on commit bf68a1f, when CI still took ss_hot, so its ss_hot row below comes from the clean-clone CI run of commit 0811f29, whose dual testbench and cells are those of the target's commit. The core, the DAC and the output stage were extracted and the other blocks on their schematics, and every figure was within its limit:

| Corner | A (uA) | B (uA) | CODE A | CODE B | Residual A (uA) | Residual B (uA) | VCE (V) | Thin oxide (V) | Fringe error (dB) | Time points | Transient CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 60.0 | -60.0 | 123 | 4 | 0.2115 | 0.5044 | 1.2496 | 0.9112 | 0.0021 | 3104 | 213.5 |
| ff_cold | 60.0 | -60.0 | 122 | 5 | 0.3767 | 0.4223 | 1.3994 | 0.8496 | 0.0030 | 3977 | 297.6 |
| ff_hot | 60.0 | -60.0 | 122 | 5 | 0.4545 | 0.4831 | 1.2982 | 0.8378 | 0.0009 | 3157 | 214.1 |
| ss_cold | 60.0 | -60.0 | 123 | 5 | -0.0503 | -0.3963 | 1.4487 | 0.9254 | 0.0003 | 3245 | 221.5 |
| tt | -60.0 | 7.5 | 5 | 71 | 0.0498 | 0.1626 | 1.3510 | 0.8784 | 0.0025 | 3237 | 234.0 |
| tt | 7.5 | 60.0 | 71 | 123 | 0.1626 | -0.3745 | 1.3507 | 0.6675 | 0.0024 | 3208 | 223.0 |

Residuals are signed and input-referred. The highest VCE was 1.449 V at ss_cold, in channel B at -60 uA, and every pair ended at the codes that the single receiver reaches at the same imbalance. The same commit's `make dual-corners` summary is written to `build/dual-corners/summary.md`.

### Range and power

`make mismatch` adds the split's spread to each channel's range budget, with one draw a channel. On commit 9c092d9 (30 fixed-seed samples at tt of the receiver's offset, the DAC's range and the split, the core, the DAC and the output stage extracted), a channel of neebal_dual had 1.25 uA left at +60 uA and 2.34 uA at -60 uA beyond 3 sigma in the upper step, against 1.29 and 2.39 uA for the receiver alone. With STEP high the range is short by 1.15 uA at +60 uA and has 0.19 uA left at -60 uA, against -1.12 and +0.22 uA for the receiver alone, so the split costs 0.04 to 0.05 uA of each end. The split's fixed error at ss_hot (-0.26%) would take another 0.17 uA, which the budget at tt does not hold. A search in the short tail ends at CODE 127 and leaves the shortfall as residual.

The dual's power at tt is the row power_dual of the table above, about twice the receiver's.

## Open items

<!-- open items: begin -->
| Item | Reason |
|---|---|
| `assembly:crosstalk_substrate` | neebal_dual's crosstalk rows hold with its two VSS nets apart on the die, and the substrate joins them once the channels are assembled. With VSSA and VSSB joined on the die in a copy of the dual package testbench, the crosstalk read -40.4 dB with 1 nH and -36.9 dB with 2 nH at tt (commit 950766c) and -38.2 and -35.2 dB at ss_hot (commit b6339c1), against -40 dB; it holds at -40.2 dB with 3 ohm between them with 1 nH and needs about 11 ohm with 2 nH. The resistance between the channels' substrate taps waits for the assembled layout, and no design attempt has been made. See the design note on the dual in its package. |
<!-- open items: end -->
