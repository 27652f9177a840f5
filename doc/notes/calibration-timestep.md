# Calibration transient stalls under mismatch

The first signoff run with the drawn core and the shortened calibration transient (10 ns step cap, trtol restored to 7, KLU) stopped with "timestep too small" in two of the 24 mismatch runs of residual_mismatch: sample 3 at -60 uA at 9.10 us and sample 7 at +60 uA at 0.28 us, during the supply ramp. A second run with self-heating switched off in the VCB line's diode stopped at the same two instants and named other HBTs, so no single device was the cause. The nominal runs at every corner finished.

The same two decks finished with gear integration, with trtol left at 1, with a 5 ns cap and with the sparse solver in place of KLU, so the stall sits on a narrow path of trapezoidal steps. The transient now uses gear integration, which the calibration testbench adds to its own analysis. The two decks took 110 and 93 s of CPU with it, against about 100 s for a nominal run with trapezoidal steps.

These runs were `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=-60,60 --samples 7` and direct ngspice runs of the two failing decks with each change, on the extracted core.
