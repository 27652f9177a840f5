# Attempt 8: the range in both steps on the drawn core

Nothing in the cells was changed since attempt 7. The core is now drawn with the lower step's switches, so `make mismatch` runs the receiver's offset on the extracted core, DAC and output stage again, as attempt 6 did for the upper step.

    make mismatch MISMATCH_JOBS=3

on commit 68dbf3a (the merged lower step, the DAC testbench printing the mid-scale step), at tt with 30 fixed-seed samples. `dac_range` gave the same samples as attempts 6 and 7, with the mid-scale step added.

| Figure | Mean | Sigma |
|---|---|---|
| offset_ua, STEP low | 0.04 uA | 0.84 uA |
| offset_low_ua, STEP high | 0.01 uA | 1.66 uA |
| code0_half_ua | 64.94 uA | 0.34 uA |
| code127_half_ua | -64.59 uA | 0.63 uA |
| step64_ua, code 63 to 64 | 0.97 uA | 0.50 uA |
| step_ua | 1.0199 uA | 0.0053 uA |
| gain_error_pct, about 1.0254 uA | -0.53% | 0.51% |

| End of range | Step | Margin | 3 sigma of offset and DAC | Left |
|---|---|---|---|---|
| +60 uA, code 127 | STEP low | 4.63 uA | 3.15 uA | 1.48 uA |
| -60 uA, code 0 | STEP low | 4.90 uA | 2.70 uA | 2.19 uA |
| +60 uA, code 127 | STEP high | 4.60 uA | 5.33 uA | -0.73 uA |
| -60 uA, code 0 | STEP high | 4.93 uA | 5.08 uA | -0.15 uA |

The upper step's range is met at 3 sigma, as in attempt 6. In the lower step the range is 0.73 uA short at +60 uA and 0.15 uA short at -60 uA at 3 sigma, because the drawn core's offset with STEP high spreads 1.66 uA, more than the 1.55 uA of the review's schematic copy. A search in that tail ends at code 127 (or 0) with HALF and leaves the part of the imbalance beyond the range as residual, at most 0.73 uA at 3 sigma, which the specification's 2 uA covers with the comparator's offset and the final step's error. The rows residual_low_mismatch and residual_switched_mismatch run 8 whole-receiver samples at +60 uA in the lower step.

The mid-scale step spans -0.35 to 2.11 uA over the 30 samples, so one sample's DAC is not monotonic at mid-scale and one leaves a gap of 2.1 uA there. No row takes an imbalance on the mid-scale transition.
