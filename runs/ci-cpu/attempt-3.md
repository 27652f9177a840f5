# Attempt 3: cheaper block testbenches

The offset testbench, which the model testbench runs at five corners and again under the planted fault of the output stage's bias, and which `make mismatch` runs 30 times, swept the nulling current from -20 to +20 uA in 0.1 uA steps, twice. The transfer is straight over 1 uA, so 1 uA steps give the same null to 0.0001 uA: 4 mismatch samples at tt on a copy of commit 780d20a gave -1.3805 to 0.61915 uA against -1.3805 to 0.61913 uA, in 70 s of user CPU against 130 s, with other simulations on the machine. That saves about 13 s a run.

The remaining cost is in the calibration runs, which the specification and the lower step's rows fix in number: 39 for the locked rows, 13 for the lower step and two for its planted fault. See the run-time note on calibration for the clean-clone run of this attempt.

The clean-clone run of commit 6d1af94, with this change, the 50 ns cap and every lower-step row, passed every check of the four configurations. It took 34 minutes 23 seconds of wall time and 12,799 s of user plus 108 s of system CPU, about 215 CPU-minutes, on eight cores. Its 52 calibration transients averaged 172 s each, against 146 s in the run of attempt 1 for the same transients, so the machine ran the same work about 18% slower than in that run. The budget of 150 CPU-minutes is missed by 39 to 65 CPU-minutes over the two runs, and the item stands in `signoff/pending`.

The clean-clone run of commit f291a73, whose changes after 6d1af94 are documents, pictures, the document generators and the pending list, gave the same figures in 12,265 s of user plus 107 s of system CPU, about 206 CPU-minutes, with its calibration transients at 164 s each on average.
