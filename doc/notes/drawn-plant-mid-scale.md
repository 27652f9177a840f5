# Drawn plant beyond 2 uA at mid-scale

With the searches of STEP high added, the logic testbench's run with noise failed one search of 130 at tt: STEP high, draw 3, no imbalance, CODE 63 with 2.140 uA left. The plant's own noiseless search, which the testbench works out from the drawn numbers, also ends at CODE 63, so the logic did what the plant allows. The draw's bit weights leave a gap of about 2.6 uA between CODE 63 and CODE 64, some 1.6 uA more than a step, and the half step cannot close it.

The testbench draws each bit's weight with 1.3% of spread, the spread of bit 6 in the mismatch runs at tt. The mid-scale transition then has about 1 uA of spread, so a draw of 1.7 sigma leaves more than 2 uA after an ideal search. The receiver's rows residual and residual_mismatch take -60, +7.5 and +60 uA of imbalance, which never put the search on the mid-scale transition, so the transistors have not been asked the same question. A mismatch run near zero imbalance (for example `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=0.5 --samples 8`) would show whether the DAC's drawn differential nonlinearity at mid-scale stays within the 2 uA.

The run was `signoff sim signoff/neebal.toml logic` on commit 15acffc (Icarus, the plants of `make model-parameters` on the schematic core).
