# DAC range judged at a fixed DACN

`dac_range` held DACN at 0.85 V, but in the receiver R_inj's drop puts DACN at 0.46 to 0.59 V at CODE 127 with the half step and at 1.03 to 1.17 V at CODE 0, so the range was judged at a level that the receiver never sets. Every DAC testbench now loads DACN as the receiver does, through R_inj (rppd, 1 um by 17 um) into a node at the input's own VBE, and reads the DAC's current through a 0 V source. `dac_range` and `benches/dac/steps.sp` hold that node with eight diode-connected npn13G2 (Nx=1) fed from VCC through rppd, which stay within 4 mV of IN at balance at every corner. The model testbench holds it at the level that it measures on the receiver at the same corner.

At the real DACN the sinks' base-collector junctions are forward biased by 0.26 V at tt and 0.31 V at ss_cold and ss_hot (CODE 127 with the half step). A sweep of DACN at that code (bias and DAC, schematic) shows the current falling in a straight line of 0.25 to 0.3 uA/V from 1.1 V down to 0.45 V, which is the output conductance of the sinks and of the fixed source, not saturation. The current leaves that line only below about 0.45 V at ss_hot and 0.42 V at ff_hot, and not above 0.35 V at ss_cold. At ss_hot's lowest DACN (0.46 V) the excess is under 0.01 uA. No cascode fits under 0.46 V above a sink whose base sits one VBE and its degeneration above VSS, and the error budget leaves no room for less degeneration, so the loss between CODE 0 and CODE 127 (0.14 to 0.18 uA) is now inside every figure of `dac_range` instead.
