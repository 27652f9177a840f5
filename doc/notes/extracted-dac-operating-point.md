# Operating point of the extracted DAC

With the DAC's units at 188 mV of degeneration, the clean-clone run of `.ci/run` on commit 50b7391 passed every check but one: in the residual_mismatch row the calibration run at tt, -60 uA, sample 2 stopped at the transient's first operating point ("timestep too small", after singular-matrix warnings at the bias block's xrsb and at a floating net of the DAC). The same run at 125 mV on commit ad7b127 had converged in all 24 samples.

Magic extracts the body of every rsil and rppd as a net that only capacitors reach, and signoff ties each such net to ground through 1e15 ohm. The DAC brings 52 of them, so the matrix of the first operating point, taken with every supply at 0 V, is badly conditioned, and one draw of the mismatch tipped it over.

The receiver's configuration now gives ngspice `rshunt=1e12`, 1e12 ohm from every node to ground. At 2.6 V that is 2.6 pA a node, far below the microamps that any row measures, and its noise current (0.13 fA/rtHz) is far below the receiver's 3.5 pA/rtHz. `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=-60 --samples 2` with the option then ran both samples and the nominal run to their ends: final codes 4 and 5, residuals 0.44 to 0.49 uA, highest VCE 1.349 V.
