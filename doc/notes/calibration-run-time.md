# Calibration run time

One calibration run simulates 11.5 us (11.61 us with the fringe): the supply ramps, reset, the seven-bit search, the settled residual and, at +60 uA, 11 cycles of a 100 MHz fringe. The logic runs as RTL in Icarus through d_cosim, and ngspice solves every transistor of the receiver and the twelve kit buffers. The run was 12.5 us (12.8 us) before the changes below, and took about twice the CPU time. The two-flop synchroniser on CAL later added one clock cycle, so the residual window and the fringe moved from 10.0 and 10.5 us to 11.0 and 11.5 us.

## Where the time went

A run of the earlier testbench at tt and +60 uA, with ngspice's own statistics added, took 11,281 time points and 35,942 Newton iterations, and 76 % of its time was spent loading the devices. The fringe's piecewise-linear source, with 40 corners a cycle for 30 cycles, took 4,422 of those points, because ngspice cuts the step to a tenth of the gap after every breakpoint. The 5 ns step cap took about 50 points in each quiet quarter microsecond, and 3.1 us passed between the end of the supply ramp at 1.4 us and the first trial. The fringe is now a sine source for 11 cycles, the cap is 10 ns, and reset is released 50 ns before the clock edge that follows the ramp, with CAL 10 ns later, so the first trial comes at 2.5 us instead of 4.5 us.

ngspice also drops trtol from 7 to 1 for the whole circuit once any XSPICE device is present. Restoring 7 with `set xtrtol=7` roughly halved the iterations of each clock edge, but it made the transient stall in three of 24 mismatch samples and was dropped again (see the note on the calibration time step). The figures in the table below were taken with it. KLU in place of the default sparse solver saves about 7 %. The DC sweep that finds the untrimmed figure steps 2 uA instead of 0.5 uA, which saves about 5 s and gave the same null to 0.0001 uA. The search itself (14 clock edges, each with the buffers, up shifters, comparator and DAC switching) now takes most of the points.

The kit buffers are not the main cost. With all twelve replaced by resistors in a probe copy, the load time fell by 16 % and the iterations by 2 %, because an idle device costs as much to load as a switching one. The sg13g2_inv_1 cell with inverted bridges would halve their devices, but it is not a listed cell of the configuration, so the buffers stay.

## Hazards met

A sine source sets no breakpoints, so the fringe got about 11 points a cycle, and the amplitude measure, which interpolates linearly, read 0.17 dB low. A marker on a lone resistor now puts a breakpoint every 0.5 ns during the fringe. With a second marker at 400 MHz (157 points a cycle) the same fringe read 0.029 dB above the small-signal transimpedance, the 0.5 ns marker reads 0.020 dB, and the old 40-point source read 0.011 dB, because its corners cut the fundamental by 0.018 dB. These runs were on the schematic of the earlier receiver at tt.

Moving VDDL and IBIAS earlier shortened the window in which VCC is up and IBIAS is absent, and the highest VCE at tt fell from 1.298 to 1.289 V. That window is where the gain pair once reached 1.61 V (see the note on the gain pair without IBIAS), so the supply ramp is kept exactly as before (VCC from 0.1 to 0.6 us, VDDL from 0.8 to 1.0 us, IBIAS from 1.2 to 1.4 us) and only the reset and CAL edges moved, to 1.45 and 1.46 us.

## Results

Each pair below is the earlier testbench and the new one on the same netlists, with the user CPU time of the whole command and the transient's wall time as the testbench prints it. The figures are unchanged to the printed digit except the fringe error, the residual at ss_cold by 0.0001 uA, and the highest VCE, by 0.0002 V at tt, 0.0007 V at ss_cold and 0.0067 V at ff_hot (1.4364 V before and 1.4297 V after). The cause of the last was not traced. The supply ramp is the same, but the untrimmed state now lasts 1.1 us instead of 3.1 us before the first decision.

| Run | Before | After | Iterations |
|---|---|---|---|
| tt, +60 uA, extracted core, `signoff sim` | 220.7 s, transient 208.7 s | 101.7 s, transient 98.4 s | |
| tt, +60 uA, schematic core of the earlier cells | 175.0 s, transient 168.4 s | 81.0 s, transient 77.5 s | |
| ss_cold, +60 uA, schematic core of the earlier cells | 194.2 s, transient 200.4 s | 80.2 s, transient 87.7 s | 36,148 and 15,774 |
| ff_hot, +60 uA, schematic core of the earlier cells | 176.9 s, transient 169.5 s | 67.7 s, transient 61.8 s | 35,744 and 16,075 |

The first row is `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --samples 0 -j 1` for the new testbench, and the earlier testbench run by hand on the header and netlist that this command wrote. The other rows ran both testbenches by hand on the netlist that signoff wrote for the cells before the core was drawn. On the first row the figures were final code 123, residual 0.2552 uA, untrimmed 60.131 uA, highest VCE 1.3545 V, and fringe error 0.0004 dB after and 0.0100 dB before. Before any change, `signoff sim` of the earlier testbench on the earlier cells took 169.0 s of user CPU time, with the transient at 158 s. The machine ran other simulations at the same time, so the wall times vary by about 10 %, and the iteration counts are the steadier measure.

At the end, `signoff sim signoff/neebal.toml calibration --corner ss_cold,ff_hot --at imbalance_ua=60 --samples 0 -j 1` with the extracted core took 82.4 and 96.4 s of transient, with final codes 124 and 123, residuals 0.467 and 0.0118 uA, untrimmed 60.105 and 60.136 uA, highest VCE 1.4221 and 1.2963 V and fringe errors 0.0015 and 0.0006 dB. No run of the earlier testbench was made on that netlist.

The start-up and power testbenches, which also run the logic through d_cosim, got the same KLU and 10 ns cap, and for a while the same xtrtol. At tt, start-up went from 65.1 to 35.9 s of user CPU time (settle 2.0003 and 2.001 us), and power from 72.0 to 52.3 s (44.7617 mW both), with the extracted core.

## Final settings

With trtol back at 1 and everything else as above, `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --samples 0 -j 1`, alone on the machine, took 88.9 s of user CPU time with the transient at 80.6 s, against 220.7 s for the earlier testbench on the same extracted core. It gave final code 123, residual 0.2552 uA, untrimmed 60.131 uA, highest VCE 1.3545 V and fringe error 0.0004 dB, the same as with xtrtol.

## Whole CI

The clean-clone run of `.ci/run` on commit 57e8639 (empty HOME, `make check` with every configuration) took 11 minutes 59 seconds of wall time and 5,005 s of user plus 32 s of system CPU, about 84 CPU-minutes, on eight cores. It includes the core's layout, DRC, LVS and extraction, all calibration runs on the extracted core, and both planted faults. Earlier runs on commits d4df3f5 and ed54830, with the same testbenches, took 78 and 84 CPU-minutes. Spread over two cores, 84 CPU-minutes would take at least 42 minutes.

The clean-clone run of `.ci/run` on commit 87e43d8, which adds the model testbench at five corners, the logic testbench, the flow testbench and two more planted faults, took 17 minutes 46 seconds of wall time and 6,266 s of user plus 68 s of system CPU, about 106 CPU-minutes, on eight cores. The 39 calibration transients took 4,819 s of that, 124 s each on average with eight runs at once, and the three planted faults of `signoff/neebal.toml` 177 s of wall time. Spread over two cores, 106 CPU-minutes would take at least 53 minutes.

The run on commit f963944, which only restructures how the model reads its parameters and how the testbenches check their environment, took 16 minutes 55 seconds and 6,167 s of user plus 65 s of system CPU, about 104 CPU-minutes, with its 39 calibration transients at 4,638 s, and gave the same figures. The run on commit 137d80b, in which the logic, model and records testbenches share one Icarus procedure, took 17 minutes 29 seconds and 6,354 s of user plus 66 s of system CPU, about 107 CPU-minutes, with its calibration transients at 4,861 s, and again gave the same figures.

The machine of that run was slower than the one of the earlier figures. Alone on it, `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --samples 0 -j 1` took 146.4 s of user CPU with the transient at 137.4 s on commit 7920a0c (whose testbench and cells are those of 87e43d8), and 147.9 s with the transient at 139.8 s on commit 91cdd60's testbench, which ends 1 us sooner, against 88.9 s and 80.6 s for the same command on the earlier machine. The added cycle therefore costs little, and the figures of different machines are not comparable.

The clean-clone run of `.ci/run` on commit ad7b127, which simulates the DAC and the output stage from their extracted layouts, signs off their two new configurations and plants two more faults, took 27 minutes 24 seconds of wall time and 8,278 s of user plus 74 s of system CPU, about 139 CPU-minutes, on eight cores. Three to five other simulations (`make orders` and the five-corner supply and load testbenches) ran on the same machine during the first half of it, so the wall time is longer than the run alone would take, and the CPU time may be a few percent high. The 39 calibration transients took 7,205 s of that, 185 s each on average and 261 s at most, and the three planted faults of `signoff/neebal.toml` 235 s of wall time. Spread over two cores, 139 CPU-minutes would take at least 70 minutes, inside CI's 120 minutes but with little to spare for the transimpedance step.

The DAC's rsil was first drawn as the kit PCell's serial segments. That extraction held 7,239 capacitors and 912 floating resistor bodies, and the small-signal deck of one calibration run was still running after 8 minutes; with the serpentine now drawn the whole calibration run at tt takes 143 s (see the design note on the DAC layout).

The run on commit 50b7391, with the DAC's units at 188 mV of degeneration, failed one calibration run of the residual_mismatch row at its first operating point (see the design note on the extracted DAC's operating point). The clean-clone run of `.ci/run` on commit 2da5b2b, which adds 1e12 ohm from every node to ground in the receiver's simulations, passed every check. It took 21 minutes 34 seconds of wall time and 7,815 s of user plus 69 s of system CPU, about 131 CPU-minutes, on eight cores, alone on the machine. The 39 calibration transients took 5,623 s of that, 144 s each on average and 173 s at most, and the three planted faults of `signoff/neebal.toml` 157 s of wall time. Spread over two cores, 131 CPU-minutes would take at least 66 minutes.

A clean-clone run of `.ci/run` on commit 6a72326, whose only change to code names the DAC script's bits once (same GDS), passed every check with the same figures in every row of `signoff/neebal.toml`. It took 19 minutes 26 seconds of wall time and 6,920 s of user plus 65 s of system CPU, about 116 CPU-minutes, on eight cores. The 15 CPU-minutes less than the run of 2da5b2b show how much the same work varies on this machine.

A calibration run in the lower step (`step = 1`) has no fringe and runs 0.9 us longer, to 12.5 us, for the residual after STEP falls. At tt and +60 uA on the schematics it took 123.4 s of CPU time against 136.9 s for the locked rows' run at the same point, one after the other on the same machine (see the note on calibration in the lower step). Its 13 runs add about 27 CPU-minutes to CI, which puts the 116 to 131 CPU-minutes of the last clean-clone runs at about 143 to 158, near or past the 150 that CI allows, before the other rows of the lower step are counted.

The transient's step cap was then raised from 10 ns to 50 ns, because after the supply ramp most of the run is quiet between clock edges, where the cap alone set the step. `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --samples 0 --schematic` on copies of commit d6cb459 that differed only in the cap took 141.3 s of user CPU with 10 ns and 125.8 s with 40 ns, and gave the same final code (122), residual (0.5049 and 0.5050 uA), untrimmed figure, highest VCE and fringe error. At ss_cold the same command took 136.8 s with 10 ns, and with 100 ns the runs at tt and ss_cold together took 247.3 s, with the ss_cold residual at 0.3757 uA against 0.3764 uA. Beyond 40 ns the saving is small, so the cap is 50 ns. Other simulations shared the machine during these runs.

A lower-step run on the extracted core took longer than on the schematics: at ss_cold and -60 uA, `signoff sim signoff/neebal.toml calibration --corner ss_cold --at imbalance_ua=-60 --at step=1 --samples 0` on commit d88925f took 185.1 s of user CPU, beside a run of the planted fault's copy that took 184.3 s.

The clean-clone run of `.ci/run` on commit 2ccf7d2, the first with every row of the lower step, took 11,270 s of user and 89 s of system CPU, about 189 CPU-minutes, and failed: the start-up testbench stalled at ff_hot (see the note on the start-up time step), and the run stopped before the output stage's configuration. Its 52 calibration transients averaged 146 s, the 13 of the lower step 140 s. The clean-clone run on commit 6d1af94, with the start-up testbench on gear and the offset testbench's coarser sweep, passed every check of the four configurations. It took 34 minutes 23 seconds of wall time and 12,799 s of user plus 108 s of system CPU, about 215 CPU-minutes, on eight cores, alone on the machine. Its 52 calibration transients averaged 172 s, so the machine ran them about 18% slower than in the run before. Spread over two cores, 215 CPU-minutes would take at least 108 minutes, close to CI's 120. The attempts to shorten the calibration runs, a larger trtol and gear among them, are recorded under `runs/ci-cpu/`.

The clean-clone run on commit f291a73, which changes only documents, pictures, the document generators and the pending list after 6d1af94, passed every check of the four configurations with the same figures in every row of `signoff/neebal.toml`. It took 33 minutes 60 seconds of wall time and 12,265 s of user plus 107 s of system CPU, about 206 CPU-minutes, on eight cores, with its 52 calibration transients at 164 s each on average.

The whole-receiver transients then moved to reltol 1e-3, stepping down to 5e-4 and 1e-4 when they stall (see the note on the calibration transient's reltol and the fourth attempt under `runs/ci-cpu/`). The clean-clone run of commit eb8195d, which also carries the output stage's resistive extraction, the decoupling, the package's resistance and the package testbench, took 33 minutes 7 seconds of wall time and 9,401 s of user plus 89 s of system CPU, about 158 CPU-minutes, and stopped after `signoff/neebal.toml`, whose residual_switched_mismatch row missed, so the output stage's configuration (about 40 s of CPU) did not run. Of its 52 calibration transients, 41 finished at 1e-3 in 101 s on average, 9 at 5e-4 in 152 s (the stalled attempt included) and 2 at 1e-4 in 198 s, 114 s on average against 180 s in the clean-clone run of commit f2ba1b7. Eight of its 11 stalls at 1e-3 were runs of the lower step, near the end of the VDDL ramp that raises STEP, so those runs now start at 5e-4. The planted fault of the output stage's bias, which reran the model testbench at five corners (about 650 s of CPU), is now caught by transimpedance_package, whose testbench runs the same top level in about 15 s a corner.

The clean-clone run of commit 901a8da, with the lower step's runs starting at 5e-4 and the output stage's bias fault aimed at transimpedance_package, passed `make check` (`signoff/neebal.toml` open on residual_switched_mismatch, which stands in `signoff/pending`). It took 26 minutes 51 seconds of wall time and 8,754 s of user plus 88 s of system CPU, about 147 CPU-minutes, on eight cores, with `make records` and `make plots` running in another clone for part of it. The clean-clone run of commit 6605108, whose changes after 901a8da are documents and the solver of the wiring measurement, alone on the machine, gave the same figures in every row in 25 minutes 48 seconds and 8,259 s of user plus 80 s of system CPU, about 139 CPU-minutes. Both are within the 160 CPU-minutes that CI allows, so a machine with two cores needs at least 70 to 74 of CI's 120 minutes.

neebal_dual adds its own configuration: two dual calibration transients (tt and ss_hot), the dual package testbench at five corners, 30 samples of gain match, the split at five corners, the dual's power, its logic and flow testbenches and two planted faults. `signoff run signoff/neebal_dual.toml` alone on commit ae65c29 took 7 minutes 57 seconds of wall time and 2,007 s of user plus 32 s of system CPU, about 34 CPU-minutes. One dual transient takes about 200 s of CPU with about 3,200 time points, 2.6 times a single channel's, because the circuit is twice as large (`runs/dual-calibration/record.md`). The clean-clone run of `.ci/run` on commit 69cb491, the first with neebal_dual, passed every check of the five configurations (`signoff/neebal.toml` open on residual_switched_mismatch) with the same figures in every row of `signoff/neebal.toml` as the run of 901a8da. It took 29 minutes 24 seconds of wall time and 9,400 s of user plus 107 s of system CPU, about 158 CPU-minutes, on eight cores, alone on the machine, within the 180 CPU-minutes that CI allows, so a machine with two cores needs at least 79 of CI's 120 minutes.

Two later clean-clone runs did the same work more slowly. The run of commit 0811f29, whose only changes after 69cb491 share the flow testbench, the synthesis and the model plant between the receiver and neebal_dual, gave the same values.csv for both configurations, but took 34 minutes 22 seconds and 10,701 s of user plus 125 s of system CPU, about 180.4 CPU-minutes, with the 52 single-channel calibration transients at 104 s each on average against 87 s. neebal_dual's calibration at ss_hot then left CI for `make dual-corners`. The run of commit aff3845, without it, took 41 minutes 31 seconds and 11,284 s of user plus 144 s of system CPU, about 190.5 CPU-minutes, with the same figures in every row and the single-channel transients at 116 s on average, a third slower than in the run of 69cb491 with the same stalls. At the speed of that run its work would come to about 153 CPU-minutes, but the run itself is over the 180 that CI allows, so the budget stands in `signoff/pending`.

The clean-clone run of commit b33db24, whose changes after aff3845 are documents and the pending list, passed `.ci/run` with the same verdicts as the run of aff3845, and `doc/results.tcl` wrote the same README tables from it but for their Run lines. It took 15 minutes 24 seconds of wall time and 4,917 s of user plus 45 s of system CPU, about 83 CPU-minutes, on eight cores, alone on the machine, with the 52 single-channel calibration transients at 47 s each on average (36 finished at reltol 1e-3, 14 at 5e-4, 2 at 1e-4). The same work has therefore taken 83 to 190.5 CPU-minutes on this machine as its speed changed, and the budget, met in that run, has left `signoff/pending`. At the speed of the run of aff3845 it would again be over 180; no reduction of the work has been made, and the dual's power transient and the dual package testbench's three noise codes remain the candidates.

The clean-clone run of commit 5a391af, whose core and DAC carry more substrate ties, passed `.ci/run` with SIGNOFF PASS in all five configurations. It took 12 minutes 55 seconds of wall time and 4,116 s of user plus 67 s of system CPU, about 70 CPU-minutes, on eight cores, alone on the machine, with the 52 single-channel calibration transients at 37 s each on average (33 finished at reltol 1e-3 and 19 at 5e-4).
