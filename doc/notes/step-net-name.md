# Step select shorted to its pin

The model testbench's first run of the whole receiver with STEP high gave 75.04 dBohm at 10 MHz, 0.24 dB below the 75.28 dBohm of STEP low, where the core alone steps by 5.9 dB. In `cells/neebal.spice` the eleventh up shifter is `xups STEP step VDDL VCC VSS upshift`, and the core takes `step`. ngspice reads node names without case, so the shifter's input and output are one node. With STEP driven to VDDL through 100 ohm, the shifter's output fights the pin and the switches' gates sit near 1.2 V, which barely turns the sg13_hv NMOS on.

The internal net needs a name of its own (for example `step_hv` on the core and on the shifter's output). With that change in a scratch copy of the project, the same run gave 69.400 dBohm for the receiver against 69.399 for the model (`signoff sim signoff/neebal.toml model --corner tt --schematic`, commit 19280ae plus the renamed net, schematic). Until the netlist is changed, the row model_low fails at every corner by about 5.6 dB.
