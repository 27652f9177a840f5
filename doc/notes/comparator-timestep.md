# Comparator bisection and time step

The offset testbench finds the threshold by bisection, so its last trials sit within microvolts of it and the latch stays near balance for about 100 ns after the clock edge. With gear integration and reltol 1e-4, up to three of 20 mismatch samples stopped there with "timestep too small". The nominal run failed the same way when the up shifter was driven from a kit buffer. Each time ngspice named a node of the clock path, far from the latch.

The offset testbench now runs with reltol 1e-5, abstol 1e-13 and vntol 1e-7, and drives the up shifter from a 1 kohm source instead of a kit buffer. With these settings all 20 samples at tt finished at input common modes of 1.1, 1.3 and 1.6 V, as did the nominal run at all five corners. The 20 samples take about 3.5 minutes on two cores.
