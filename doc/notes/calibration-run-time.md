# Calibration run time

One calibration run simulates 12.5 us (12.8 us with the fringe): the supply ramps, reset, the seven-bit search, the settled residual and, at +60 uA, 30 cycles of a 100 MHz fringe. The logic runs as RTL in Icarus through d_cosim, and ngspice solves every transistor of the receiver and the twelve kit buffers. The time below is the wall time of the transient's ngspice process, single-threaded, as the calibration bench prints it on its standard error. It comes from one full `signoff run` of `signoff/neebal.toml` on the schematic, with up to eight runs sharing the eight cores of the machine.

| Corner | -60 uA | +7.5 uA | +60 uA, with the fringe |
|---|---|---|---|
| tt | 100 s | 97 s | 147 s |
| ss_cold | 103 s | 103 s | 145 s |
| ff_cold | 98 s | 103 s | 155 s |

Run alone, the +60 uA run at ss_cold took 162 s. The eight mismatch samples at tt took 87 to 174 s each. The small-signal and DC deck that follows each transient takes about 10 s more.

The whole run took 12 minutes of wall time and 89 minutes of CPU on eight cores. The fringe runs are over the two minutes that the plan allowed, by about 25 %. The time step is capped at 5 ns, and the fringe's piecewise-linear source forces 40 points a cycle. In a run of the logic harness alone with a 1 ns cap, 85 % of the time went into the twelve kit buffers, so they are the first place to look for a shorter run.
