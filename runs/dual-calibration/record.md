# Dual calibration: CPU time and first figures

The dual calibration testbench (`benches/dual_calibration.tcl`) runs neebal_dual with its logic through one d_cosim instance: both channels on their board behind 0.2 ohm a pin, without the package's inductance, each with its own VCC and VSS pins, photodiode pair, pads and load, then power-up, one search of both channels on the shared CLK, RST_N and CAL, each channel's residual from a small-signal deck held at both final codes, and a 5 uA fringe at 100 MHz on A. Its timeline and transient settings are those of the single channel's calibration (reltol 1e-3 stepping down to 5e-4 and 1e-4 on a stall, KLU, 50 ns step cap). The testbench prints the CPU time of its transient (user plus system time of the ngspice runs of the transient, a stalled attempt included, read from the process's finished children) and the number of time points in the transient's raw file.

Every run below simulated the core, the DAC and the output stage from their extracted layouts (the output stage with its wiring resistance, the other two with capacitance only) and the other blocks from their schematics, the IBIAS split as first drafted, before its sizing. Other designers' simulations shared the eight-core machine (load average 3 to 4).

## Runs

| Run | Commit | Transient CPU (s) | Time points | reltol | Whole command, user + system (s) |
|---|---|---|---|---|---|
| dual, tt, (A, B) = (+60, -60) uA | d076383 | 202.3 | 3,193 | 1e-3 | 242.42 + 1.72 |
| dual, ss_hot, (+60, -60) uA | d076383 | 194.7 | 3,089 | 1e-3 | 244.80 + 1.76 |
| single channel, tt, +60 uA, STEP low | d076383 | 77.2 (wall time) | 3,005 | 1e-3 | 98.97 + 1.31 |
| single channel, tt, -60 uA, STEP low, no fringe | d076383 | 80.5 (wall time) | 2,083 | 1e-3 | 101.34 + 1.37 |

The commands were:

    signoff sim signoff/neebal_dual.toml dual_calibration --corner tt --at imbalance_a_ua=60 --at imbalance_b_ua=-60 --samples 0 -j 1 --out /tmp/dualcal/tt_p60_m60
    signoff sim signoff/neebal_dual.toml dual_calibration --samples 0 --corner ss_hot --at imbalance_a_ua=60 --at imbalance_b_ua=-60 -j 1 --out build/dual-corners/corners
    signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --at step=0 --samples 0 -j 1 --out /tmp/dualcal/single_tt_60

each under `/usr/bin/time`, the last also at -60 uA. The last three ran with the tests and the make target of the next commit, a2533b2, uncommitted in the worktree, and no testbench or cell differed from d076383. The single channel's testbench does not read its CPU time, so its row gives the transient's wall time that the testbench prints, and its time points were counted in its raw file. The dual testbench's small-signal deck (two AC analyses at the held codes) took 32.3 s of user and 0.2 s of system CPU when run again by hand from the run folder at tt.

The four rows of the dual calibration were then run as CI runs them, `signoff run signoff/neebal_dual.toml --only spec -j 1` on commit 1b422c0, whose configuration then held no other row: all four passed with the same figures as the tt run above, in 268.90 s of user and 1.76 s of system CPU for the whole command, with the transient at 221.6 s of CPU and 3,193 time points. The same transient took 202.3 s in the first run, so the machine's load moves these times by about 10%.

One dual transient costs about 2.6 times one single transient (202 s against 77 s at tt) with about as many time points (3,193 against 3,005, both with the fringe; the single channel's run at -60 uA, without it, took 2,083), so the cost lies in the size of the circuit and not in more steps. Neither dual run stalled at reltol 1e-3. The design review's copy took 614 s without the inductance and 18,087 points with it, against 167 s and 5,893 points for one channel, on a testbench whose settings are not recorded here. On the figures above, the rows add about 270 s of CPU to CI at tt (transient, small-signal deck, the testbench's own work and the extraction of the drawn blocks for this configuration), and ss_hot would add about 250 s more.

## Figures

| Run | CODE A | CODE B | Residual A (uA) | Residual B (uA) | Highest VCE (V) | Highest thin-oxide voltage (V) | Fringe error on A (dB) |
|---|---|---|---|---|---|---|---|
| dual, tt, (+60, -60) uA | 123 | 5 | -0.1866 | -0.1366 | 1.3510 | 0.8765 | 0.0025 |
| dual, ss_hot, (+60, -60) uA | 123 | 4 | 0.4836 | 0.2295 | 1.2496 | 0.9092 | 0.0022 |
| single, tt, +60 uA | 123 | | -0.3664 | | 1.3507 | 0.6511 | 0.0026 |
| single, tt, -60 uA | 5 | | 0.0418 | | 1.3510 | 0.8725 | |

Residuals are signed and input-referred. At tt the highest VCE was in B's gain stage (xdual.xb.xcore.xgain_xqr) and the highest thin-oxide voltage in B's core (xdual.xb.xcore.x0, VDS), the channel at -60 uA, as in the single channel at -60 uA. The up shifters' input inverters, which run from VDDL and are left out of the thin-oxide figure, reached 1.2354 V at tt. Each channel's transimpedance at its final code was 75.401 dBohm at tt (75.408 dBohm for the single channel).

At tt both channels kept the single channel's codes, and each residual moved by about 0.18 uA from the single channel's, A's up and B's down. At the same code, a change of the DAC's scale by e moves A's residual (CODE 123, 59 uA sunk) by about -59 e uA and B's (CODE 5, 59 uA sourced) by about +59 e uA, so the shift fits a split that gives each channel about 0.3% less than 100 uA. The split's error is judged by its own testbench, and it was not measured in these runs.
