# Attempt 4: the transient's relative tolerance

The receiver's decks all ran at reltol 1e-4 (`benches/receiver.toml`), the whole-receiver transients included, although the figures that those transients give (a residual of tenths of a microamp at the output's DC level, the code, and peak stresses to a few millivolts) do not need it. The transient now starts at ngspice's default of 1e-3 and steps down to 5e-4 and 1e-4 only when it stalls (see the design note on the calibration transient's reltol).

| Run | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| tt, +60 uA, both steps, user CPU of the command, copy of commit 29e7c9c | 395 s | 216 s |
| all 52 calibration runs, transient time | 180 s a run on average in the clean-clone run of commit f2ba1b7 | 91 s a run over the 42 that finished; 10 stalled |
| the 10 stalled decks at 5e-4 | | 9 finished, 94 to 107 s of user CPU each; 1 stalled |

The figures moved by 0.0002 uA (residual) and 1.5 mV (highest thin-oxide voltage) at tt. With nine of the lower step's 13 runs stalling at 1e-3 at this netlist, a clean-clone run pays for part of a run and a second run for each, so the saving is below half. The result of the clean-clone run with this change is in the run-time note on calibration.

The clean-clone runs of commits 901a8da and 6605108, with the lower step's runs starting at 5e-4, took 147 and 139 CPU-minutes, within the budget of 160 (see the run-time note on calibration).
