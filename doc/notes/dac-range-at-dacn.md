# DAC range judged at a fixed DACN

`dac_range` held DACN at 0.85 V, but in the receiver R_inj's drop puts DACN at 0.46 to 0.59 V at CODE 127 with the half step and at 1.03 to 1.17 V at CODE 0, so the range was judged at a level that the receiver never sets. Every DAC testbench now loads DACN as the receiver does, through R_inj (rppd, 1 um by 17 um) into a node at the input's own VBE, and reads the DAC's current through a 0 V source. `dac_range` and `benches/dac/steps.sp` hold that node with eight diode-connected npn13G2 (Nx=1) fed from VCC through rppd, which stay within 4 mV of IN at balance at every corner. The model testbench holds it at the level that it measures on the receiver at the same corner.

At CODE 127 with the half step `dac_range` puts DACN at 0.458 V (ss_hot) to 0.593 V (ff_cold), and there the base-collector junctions of bit 6 are forward biased by 0.27 V (ff_cold, ff_hot) to 0.39 V (ss_hot). At CODE 0 DACN sits at 1.03 to 1.17 V. These come from `signoff sim signoff/neebal.toml dac_range` at the five corners on commit 29e7c9c, with the DAC extracted from its layout and the bias block on its schematic.

`benches/blocks/dac_dacn.sp` drives DACN from a source at CODE 127 with the half step, on the same netlists. Between 1.1 and 0.8 V the sink falls in a straight line of 0.22 to 0.25 uA/V, which is the output conductance of the sinks and of the fixed source. The loss is the sink's fall below that line, which is the sinks' saturation alone. The table gives it from `signoff sim signoff/neebal.toml dac_dacn --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` on commit 871e245 (units of 188 mV, the DAC extracted).

| Corner | DACN at CODE 127 | Slope | Lost at 0.46 V | Lost at 0.42 V | Lost at 0.40 V |
|---|---|---|---|---|---|
| tt | 0.534 V | 0.232 uA/V | -0.003 uA | 0.002 uA | 0.008 uA |
| ss_hot | 0.458 V | 0.236 uA/V | 0.052 uA | 0.153 uA | 0.265 uA |
| ss_cold | 0.544 V | 0.225 uA/V | -0.006 uA | -0.005 uA | -0.003 uA |
| ff_cold | 0.593 V | 0.236 uA/V | -0.005 uA | -0.005 uA | -0.005 uA |
| ff_hot | 0.505 V | 0.245 uA/V | 0.007 uA | 0.026 uA | 0.048 uA |

A small negative loss is the line's own curvature. Only ss_hot works at the knee, where its lowest DACN, 0.458 V, costs 0.052 uA. The 125 mV design lost under 0.01 uA there (bias and DAC on their schematics), so the larger degeneration brings the knee up to the receiver's lowest DACN. No cascode fits under 0.46 V above a sink whose base sits one VBE and its degeneration above VSS, and the error budget leaves no room for less degeneration, so the loss is counted rather than designed out. It is inside every figure of `dac_range`, which reads the DAC at the DACN that R_inj sets, and at ss_hot that testbench still leaves 4.10 uA beyond the +60 uA case.
