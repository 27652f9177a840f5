# neebal

neebal is a DC-coupled balanced-detection transimpedance receiver for a swept-source OCT imaging chip, on the IHP SG13G2 kit. It takes the difference current of a balanced photodiode pair at one input node and gives it as a differential voltage on a 100 ohm load, with 70 dBohm or more from DC to 800 MHz.

The pair's DC imbalance, tens of microamps under a fringe of a few, is cancelled once after power-up. A 7-bit DAC injects the cancelling current at the input node through an rppd resistor whose far end is bypassed by a cap_cmim, so the input sees a resistor to AC ground and no coupling capacitor, and the receiver has no low-frequency corner. This is the active bias of a distributed preamplifier ("A 0.2 um GaAs PHEMT Distributed Amplifier for 40 Gb/s Optical Receiver", section 2) applied to a shunt-feedback receiver. The signal path is the line-up of "Differential DC-20 GHz transimpedance amplifier in SiGe BiCMOS technology for an integrated optical receiver" (translated from Russian, section 2): a shunt-feedback input stage, a cascode gain stage with emitter degeneration, and emitter followers back-terminated in 50 ohm.

```
 PD_A -+                    R_F, C_F
       +- IN -+- [input stage, cascoded] - X ---+                      R_BT 50 ohm
 PD_B -+      |                                 +- [gain stage] -- [followers] -/\/- OUTP
              R_inj                            XF                               -/\/- OUTN
              |  DACN -- [DAC, HALF, EN] <-- up shifters <-- [search logic, 1.2 V] <-- CLK RST_N CAL
            C_byp                                                  ^
 C_dum - INR - [dummy input stage] - XR - R_ref - XF                 +-- down shifter <-- [comparator on OUTP, OUTN]
 IBIAS - [bias] -> every block
```

## Results

The table is written by `doc/results.tcl` from the run that it names. Every figure is from the schematic (the core is not drawn yet), with estimated wire loads.

<!-- results -->
Run: test.

| Row | Limit | Worst | Least | Greatest | Unit | Worst at | Netlist |
|---|---|---|---|---|---|---|---|
| transimpedance | at least 70 | 72.9199 | 72.9199 | 74.4331 | dBohm | ff_hot | schematic |
| bandwidth | at least 800 | 1041.23 | 1041.23 | 1710.48 | MHz | ss_hot | schematic |
| peaking | at most 1 | 0.242 | 0.14339 | 0.242 | dB | ff_cold | schematic |
| flatness | at most 0.5 | 0.242 | 0.14339 | 0.242 | dB | ff_cold | schematic |
| noise | at most 200 | 112.047 | 91.2357 | 112.047 | nA | ff_hot code=127 | schematic |
| bandwidth_stretch (stretch) | at least 1100 | 1041.23 | 1041.23 | 1710.48 | MHz | ss_hot | schematic |
| noise_stretch (stretch) | at most 140 | 112.047 | 91.2357 | 112.047 | nA | ff_hot code=127 | schematic |
| residual | at most 2 | 0.5466 | 0.0391 | 0.5466 | uA | tt imbalance_ua=-60 | schematic |
| residual_mismatch | at most 2 | 0.5045 | 0.029 | 0.5045 | uA | tt imbalance_ua=7.5 sample 7 | schematic |
| untrimmed | at least 6 | 7.554 | 7.554 | 60.127 | uA | ss_cold imbalance_ua=7.5 | schematic |
| fringe_typical | at most 1 | 0.0108 | 0.0108 | 0.0108 | dB | tt imbalance_ua=60 | schematic |
| fringe | at most 1 | 0.0171 | 0.0053 | 0.0171 | dB | ff_cold imbalance_ua=60 | schematic |
| vce | at most 1.5 | 1.4966 | 1.2973 | 1.4966 | V | ff_cold imbalance_ua=60 | schematic |
| stability | at least 45 | 112.46 | 112.46 | 129.277 | deg | ff_cold | schematic |
| startup | at most 10 | 2.00108 | 1.57604 | 2.00108 | us | ss_cold | schematic |
| power | at most 95 | 44.9514 | 44.9514 | 44.9514 | mW | tt | schematic |
| logic_reset | at most 0 | 0.0 | 0.0 | 0.0 |  | tt | RTL in Icarus |
<!-- end of results -->

## Use

Two commands do everything, from a clone with the tools below installed:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the whole receiver at typical: power-up, the search under +60 uA of imbalance, the residual, then a 5 uA fringe at 100 MHz against the measured transimpedance |
| `make check` | builds the logic, runs the tests, signs off every configuration in `signoff/`, and prints `signoff/pending` |

`make blocks` runs the block testbenches at typical, with mismatch samples for the DAC and the comparator.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: it runs every testbench at every corner and holds each figure to the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every miss stands in `signoff/pending`. |
| ngspice 45 with XSPICE and d_cosim | all simulation, with the logic as RTL in Icarus during the whole-receiver transients |
| Icarus Verilog 13 | the logic's image for d_cosim and its test (the Icarus 12 in `/usr/bin` builds images that ngspice 45 refuses) |
| tclsh 8.6 with tcltest | measurement code and its tests |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | device models and the standard cells |

## Pins

| Pin | Direction | Function |
|---|---|---|
| IN | input | photodiode pair's common node; current into IN is positive |
| OUTP, OUTN | output | differential output, 50 ohm back-terminated, for a 100 ohm differential load; OUTP - OUTN rises for current into IN |
| IBIAS | input | 100 uA into the pin from the bench reference |
| CLK | input | 1 MHz calibration clock, 1.2 V |
| RST_N | input | asynchronous reset, active low; holds CODE at 64 and the DAC off |
| CAL | input | a rising edge starts the search |
| CODE[6:0], DONE | output | the trimmed code, and the end of the search |
| VCC | supply | 2.375 to 2.625 V |
| VDDL | supply | 1.08 to 1.32 V |
| VSS | supply | ground |

## Calibration

Until RST_N is released with VDDL present, EN is low and the DAC injects nothing. A rising CAL starts a successive-approximation search, one bit per clock cycle from the most significant. The trial bit is set on the rising clock edge, the comparator is clocked on the falling edge, and the logic keeps the bit on the next rising edge when OUTP is above OUTN, because more sink is then needed. The DAC adds (64 - CODE) uA into IN, so the search ends near CODE = 64 plus the imbalance in microamps. After the seventh decision DONE and HALF rise. HALF adds a 0.5 uA sink, which centres the residual, and the comparator clock stops so that it disturbs nothing during imaging.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block: `bias`, `dac`, `input_stage`, `gain_stage`, `output_stage`, `comparator`, `upshift`, `downshift`, and the levels above them, `core` and `neebal` |
| `rtl/` | the search logic and its d_cosim wrapper |
| `benches/` | testbenches of the rows, `calibration.tcl` (the whole receiver with its logic), `cosim.inc` (the logic in ngspice), and block testbenches in `blocks/` |
| `meas/` | the Tcl package that reads ngspice raw files and netlists and measures waveforms |
| `tests/` | tcltest tests of the package, the Icarus test of the logic, and their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review, design notes |
