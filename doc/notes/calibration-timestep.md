# Calibration transient stalls under mismatch

The first signoff runs with the drawn core and the shortened calibration transient (10 ns step cap, KLU, and trtol raised from the 1 that ngspice sets with XSPICE devices back to 7) stopped with "timestep too small" in some mismatch runs of residual_mismatch. Sample 3 at -60 uA stopped at 9.10 us and sample 7 at +60 uA at 0.28 us, during the supply ramp. With gear integration added, sample 6 at +60 uA stopped at 8.07 us. Two of the three instants fall about 70 to 100 ns after a falling clock edge, while the comparator regenerates, and each run named a different HBT. Switching off self-heating in the VCB line's diode, the first device named, changed nothing. The nominal runs at every corner finished.

All three decks finished with trtol left at 1, with trapezoidal or gear integration, and two of them also with a 5 ns cap or the sparse solver. The raised trtol let the steps grow too long for the regenerating latch, so it was dropped from the calibration, start-up and power testbenches. The other savings stay, and a nominal calibration run at tt and +60 uA now takes 89 s of CPU time alone on the machine.

These runs were `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=-60,60 --samples 7`, the residual_mismatch runs of a clean-clone `make check`, and direct ngspice runs of the three failing decks with each change, on the extracted core.
