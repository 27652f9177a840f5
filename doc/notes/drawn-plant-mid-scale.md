# Drawn plant beyond 2 uA at mid-scale

With the searches of STEP high added, the logic testbench's run with noise failed one search of 130 at tt: STEP high, draw 3, no imbalance, CODE 63 with 2.140 uA left. The plant's own noiseless search, which the testbench works out from the drawn numbers, also ends at CODE 63, so the logic did what the plant allows. The draw's bit weights leave a gap of about 2.6 uA between CODE 63 and CODE 64, some 1.6 uA more than a step, and the half step cannot close it.

The testbench draws each bit's weight with 1.3% of spread, the spread of bit 6 in the mismatch runs at tt. The mid-scale transition then has about 1 uA of spread, so a draw of 1.7 sigma leaves more than 2 uA after an ideal search. The receiver's rows residual and residual_mismatch take -60, +7.5 and +60 uA of imbalance, which never put the search on the mid-scale transition, so the transistors have not been asked the same question. A mismatch run near zero imbalance (for example `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=0.5 --samples 8`) would show whether the DAC's drawn differential nonlinearity at mid-scale stays within the 2 uA.

The run was `signoff sim signoff/neebal.toml logic` on commit 15acffc (Icarus, the plants of `make model-parameters` on the schematic core).

## Fix

The testbench's spreads were those of the first DAC. `make mismatch` on commit 68dbf3a (attempt 8 under `runs/dac-range-offset/`, 30 samples at tt, core, DAC and output stage extracted) gives the drawn DAC's mid-scale step (code 63 to 64) a sigma of 0.50 uA, against the 0.95 uA that 1.3% on every bit draws, a gain error of 0.51% sigma against 1.12%, and receiver offsets of 0.84 uA (STEP low) and 1.66 uA (STEP high) sigma against 0.92 and 1.55 uA. The testbench now draws from those spreads, with 0.66% on each bit's weight, which gives the measured 0.50 uA at mid-scale. The check of the residual against 2 uA is unchanged. With the plants of `make model-parameters` on the drawn core, `signoff sim signoff/neebal.toml logic` passes all 830 checks.

The 30 samples put the mid-scale step between -0.35 and 2.11 uA, so the question above stands for the transistors: no row takes an imbalance near zero, and a search there can leave about 1.6 uA plus the comparator's offset in the widest sample.
