# Attempt 7: the range in both steps

Nothing in the cells was changed. With STEP high the gain and output stages' offsets refer to the input through half the transimpedance, so the receiver's own offset grows and takes range at both ends. `offset_input` prints `offset_low_ua`, the input current that nulls the output with STEP high, and `benches/dac/budget.tcl` now budgets each end of the range with the offset of the step that the search runs in.

    make mismatch MISMATCH_JOBS=1

on commit 8409f64, at tt with 30 fixed-seed samples. The drawn core has no step switches yet, so `offset_input` ran with `--schematic`, which puts every block of that testbench (bias, core, output stage, DAC and comparator) on its schematic. `dac_range` ran on the extracted DAC as in attempt 6 and gave exactly its samples. The offset's samples come from another netlist than attempt 6's, so they are other draws: the upper step's offset spreads 0.69 uA here against 0.85 uA on the extracted blocks.

| Figure | Mean | Sigma |
|---|---|---|
| offset_ua, STEP low | 0.12 uA | 0.69 uA |
| offset_low_ua, STEP high | 0.06 uA | 1.28 uA |
| code0_half_ua | 64.94 uA | 0.34 uA |
| code127_half_ua | -64.59 uA | 0.63 uA |
| step_ua | 1.0199 uA | 0.0053 uA |
| gain_error_pct, about 1.0254 uA | -0.53% | 0.51% |

| End of range | Step | Margin | 3 sigma of offset and DAC | Left |
|---|---|---|---|---|
| +60 uA, code 127 | STEP low | 4.71 uA | 2.82 uA | 1.90 uA |
| -60 uA, code 0 | STEP low | 4.81 uA | 2.31 uA | 2.51 uA |
| +60 uA, code 127 | STEP high | 4.64 uA | 4.30 uA | 0.35 uA |
| -60 uA, code 0 | STEP high | 4.88 uA | 3.98 uA | 0.90 uA |

The range is met at 3 sigma in both steps with these draws, with 0.35 uA left at +60 uA in the lower step. The gain error spans -2.08% to +1.01% at 3 sigma, as in attempt 6.

The margin is thin. The design review of the architecture (row 30) found the lower step's offset spreading 1.55 uA in 30 samples at tt on a schematic copy of the input stage with the switches, which draws other devices. With that spread and this run's means, the +60 uA end needs 5.02 uA at 3 sigma against a margin of 4.64 uA and is 0.38 uA short, while the -60 uA end needs 4.76 uA against 4.88 uA. The budget must be rerun on the extracted core once its layout carries the switches. A search that does end at code 127 in the 3 sigma tail leaves the part of the imbalance beyond the range as residual, which the specification's 2 uA must cover; the rows residual_low_mismatch and residual_switched_mismatch take 8 samples of the whole receiver at +60 uA for it.
