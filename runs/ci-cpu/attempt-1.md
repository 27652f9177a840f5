# Attempt 1: the calibration transient's step cap

The lower step adds 13 calibration runs (+60 uA at tt, ss_hot and ff_cold, -60 uA at ss_cold and ff_hot, 8 samples at +60 uA at tt) and a planted fault that reruns two of them. The clean-clone runs before it took 116 to 131 CPU-minutes, so CI needed the calibration runs to get cheaper to stay within 150.

After the supply ramp, the calibration transient is quiet between clock edges, where the 10 ns cap alone set the step. The cap was raised to 50 ns. `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --samples 0 --schematic` on copies of commit d6cb459 took 141.3 s of user CPU with 10 ns and 125.8 s with 40 ns, with the same figures (see the note on the calibration's run time). A count of the time points of one run at tt on a copy of commit 4bfdba3 shows why the saving stops there: about 23 points in each quiet half microsecond, but 200 to 280 in each half microsecond of the search, in which every clock edge moves the DAC, the up shifters or the comparator, and 968 in the 110 ns of the fringe.

The clean-clone run of commit 2ccf7d2, with the cap at 50 ns and every lower-step row, took 11,270 s of user and 89 s of system CPU, about 189 CPU-minutes, and stopped before the output stage's configuration, because the start-up testbench stalled at ff_hot (see the note on the start-up time step). Its 52 calibration transients averaged 146 s each, 140 s for the 13 of the lower step, with eight runs at once.
