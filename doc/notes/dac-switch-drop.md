# DAC bit switches in the base current's path

Each bit's NMOS switch (`xms6` to `xms0`) passes its sinks' base current from the base line to the bit's own bases. All switches were 2 um wide, so bit 6's eight units (about 0.4 uA of base current at ss_hot) dropped about 1 mV across theirs, which is 0.7% of bit 6 because each unit has about 150 mV of VT and degeneration, while the reference and the fixed copy sit on the base line with no switch. `benches/dac/steps.sp` showed it as a step of 0.90 uA at the mid-scale carry at ss_hot (0.098 uA from 1 uA, against 0.02 to 0.05 uA elsewhere), and it took 0.15% off the gain at ss_hot.

The switches of bits 6 to 3 now scale with their bit's current (32, 16, 8 and 4 um), which keeps every drop under 0.1 mV. The worst step error of the steps testbench is now 0.019 to 0.026 uA at the five corners (bias and DAC, schematic), which is the design step's own 0.025 uA above 1 uA, and the gain error at ss_hot went from -1.28% to -1.12%.
