# Calibration transient at a looser reltol

The whole-receiver transients (calibration and supply orders, `run_transient` in `benches/bench.tcl`) ran at the reltol of 1e-4 that `benches/receiver.toml` gives every deck. At ngspice's default of 1e-3 the same transient takes about half the CPU time. `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --samples 0` on a copy of commit 29e7c9c took 395 s of user CPU at 1e-4 and 216 s at 1e-3 for its two runs (STEP low and STEP high), with the same final code (122), residuals of 0.5050 and 0.5052 uA, 0.5065 and 0.5067 uA with STEP high and 0.5068 uA both after STEP fell, highest VCE 1.3510 and 1.3509 V, thin-oxide 0.6527 and 0.6512 V, and fringe errors of 0.0007 and 0.0024 dB.

## Stalls

Over all 52 calibration runs of `signoff/neebal.toml` on the same copy (`signoff sim signoff/neebal.toml calibration -j 2`), 10 stopped with "timestep too small" at 1e-3. Nine were runs of the lower step, which raise STEP with VDDL, and stopped between 0.89 and 0.95 us, while VDDL and STEP ramp and the up shifters and the second R_F and R_B switch, naming an HBT of the bias block's VCB line (xqcbd) or of the core. The tenth, tt at -60 uA, sample 1, stopped at 4.05 us in the gain pair. The same 10 decks run directly by ngspice at 5e-4 all finished except one (tt, +60 uA, STEP high, sample 2, at 0.92 us in xqcbd). Every run at 1e-4 has finished in the clean-clone runs so far. The 42 runs that finished at 1e-3 took 91 s of transient each on average, against 180 s at 1e-4 in the clean-clone run of commit f2ba1b7, both with other simulations on the machine.

## Fix

The transient starts at reltol 1e-3. A run that stops on "timestep too small" is run again at 5e-4 and then at 1e-4, the stalled log is kept as `transient_stalled_RELTOL.log` in the run folder, and the testbench names the reltol of its figures in the line that gives its run time. A stall at 1e-4 fails the run, as before. The retry was checked end to end with a stand-in ngspice that stalls at 1e-3 and 5e-4 (`signoff sim ... calibration --corner tt --at imbalance_ua=60 --samples 0` on commit 274f43c), which gave the figures of a plain run at 1e-4. The small-signal decks keep 1e-4.
