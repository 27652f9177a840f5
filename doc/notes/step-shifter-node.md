# STEP shifter's output node

In `cells/neebal.spice` the eleventh up shifter is `xups STEP step VDDL VCC VSS upshift`, and the core's STEP port is tied to `step`. SPICE node names are not case sensitive, so `step` is the pin STEP itself: the shifter's output drives its own input, and the core's switches see the pin's 1.2 V logic level through the 100 ohm of the testbench's source, fought by the shifter's output stage, instead of VCC. This is the fault of the comparator's latch nodes again (see the note on the comparator's node names).

It went unseen because `ac.sp`, `noise.sp`, `stability.sp`, `core/stability.sp` and `offset_input.sp` instantiate the core directly and drive its STEP port at VCC, and every testbench of the whole receiver so far held STEP low, where the shifter's output agrees with the pin. The first calibration run with STEP high (`signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --at step=1 --samples 0 --schematic` on commit 8409f64) showed it: the small-signal deck at the final code gave 75.389 dBohm with STEP low and 75.253 dBohm with STEP high, a step of 0.14 dB instead of 6 dB, because the R_F switch (gate near 1.25 V, source near IN) stayed off.

The shifter's output now has its own node in `cells/neebal.spice` (`xups STEP step_hv VDDL VCC VSS upshift`, with `step_hv` on the core's STEP port). On a copy of commit 8409f64 with that change the same command gave 69.403 dBohm with STEP high, a step of 5.99 dB. The calibration testbench also finds the node on the core's STEP port from the netlist, saves it, and fails a lower-step run unless that node stands within 10% of VCC from VCC in the first window and from VSS in the second. On the cells of commit 8409f64 the lower-step run at tt and +60 uA stopped with "the core's STEP line step stood at 1.247 V from 11.0 to 11.5 us, not at 2.5 V".
