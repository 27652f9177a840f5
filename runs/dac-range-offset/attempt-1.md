# Attempt 1: the first cut, measured

Nothing was changed. The receiver's offset and the DAC's range were measured on the first cut to find the terms of the budget.

    signoff sim signoff/neebal.toml offset_input --corner tt --samples 30 --schematic
    signoff sim signoff/neebal.toml dac_range --corner tt --samples 30

Both are on the schematic at tt with 30 fixed-seed samples. The DAC bench of the first cut printed code 0 without the half step, so the half step is taken off its mean here.

| Figure | Mean | Sigma |
|---|---|---|
| offset_ua, the input current that nulls the output | -0.11 uA | 1.54 uA |
| code127_half_ua | -64.10 uA | 1.17 uA |
| code0_ua | 65.01 uA | 0.90 uA |
| gain_error_pct | 1.26% | 1.36% |

| End of range | Margin | 3 sigma of offset and DAC | Left |
|---|---|---|---|
| +60 uA, code 127 | 3.99 uA | 5.81 uA | -1.83 uA |
| -60 uA, code 0 | 4.62 uA | 5.35 uA | -0.73 uA |

The range is not met at either end. The largest terms of the offset were Q1 against the dummy's Q1 (0.89 uA), the gain pair (0.69 uA) and the output followers (0.65 uA).
