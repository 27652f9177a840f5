# Calibration run time

One calibration run simulates 12.5 us (12.8 us with the fringe): the supply ramps, reset, the seven-bit search, the settled residual and, at +60 uA, 30 cycles of a 100 MHz fringe. The logic runs as RTL in Icarus through d_cosim, and ngspice solves every transistor of the receiver and the twelve kit buffers. The time below is the wall time of the transient's ngspice process, single-threaded, as the calibration bench prints it on its standard error. It comes from the `signoff run` that `make check` made in a fresh clone of commit a8d1e9f, on the schematic, with up to eight runs sharing the eight cores of the machine.

| Corner | -60 uA | +7.5 uA | +60 uA, with the fringe |
|---|---|---|---|
| tt | 130 s | 121 s | 184 s |
| ss_cold | 132 s | 114 s | 192 s |
| ff_cold | 129 s | 127 s | 194 s |

Run alone with `signoff sim`, the +60 uA run at ss_cold took 162 s. The 24 mismatch samples at tt took 104 to 161 s each. The small-signal and DC deck that follows each transient takes about 10 s more.

The whole of `make check` took 14 minutes of wall time and 103 minutes of CPU on eight cores. Every calibration run is close to or over the two minutes that the plan allowed, and the fringe runs are over it by about 60 %. The time step is capped at 5 ns, and the fringe's piecewise-linear source forces 40 points a cycle. In a run of the logic harness alone with a 1 ns cap, 85 % of the time went into the twelve kit buffers, so they are the first place to look for a shorter run.
