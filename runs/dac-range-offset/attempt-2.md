# Attempt 2: gain pair, gain-stage loads and the DAC's instances

The gain pair went from four to eight separate instances a side, the gain-stage loads to 2.25 times their area, and the base-current replica to the new current density. The DAC's reference went to sixteen instances at 4 uA, while bits 5 to 0 went to fewer and larger instances (about 78 mm of rsil, down from 188 mm). The input stage and bias block in the tree at the time of the run carried their own new changes (R_B, R_C, no C_F, the VCB line), which this record does not describe.

    make mismatch

That target runs `signoff sim signoff/neebal.toml offset_input --corner tt --samples 30` and the same for `dac_range`, on the schematic. A second run gave the same figures to the last digit.

| Figure | Mean | Sigma |
|---|---|---|
| offset_ua | -0.20 uA | 1.24 uA |
| code127_half_ua | -64.18 uA | 1.18 uA |
| code0_half_ua | 64.44 uA | 0.89 uA |
| gain_error_pct | 1.27% | 1.39% |

| End of range | Margin | 3 sigma of offset and DAC | Left |
|---|---|---|---|
| +60 uA, code 127 | 3.97 uA | 5.14 uA | -1.17 uA |
| -60 uA, code 0 | 4.64 uA | 4.59 uA | 0.05 uA |

The +60 uA end is still not met. The rest of the offset is in blocks outside the gain stage (Q1, R_F, R_B, the output followers), and the rest of the DAC error is in the bias block's current mirrors and in the DAC's reference, fixed copy and bit 6.
