# Attempt 5: twice the degeneration in the mirrors that set IBD

`make mismatch` on commit ad7b127, the design of attempt 4 with the DAC and the output stage drawn and simulated from their extracted layouts, gave a gain error of -3.05% at the lower 3 sigma end, 0.05% outside its budget. The range was still met. The samples draw other devices than attempt 4's, because the extracted netlists come in another order, and the gain error's sigma came out at 0.83% against 0.63%.

    make mismatch

| Figure | Mean | Sigma |
|---|---|---|
| offset_ua | 0.11 uA | 0.85 uA |
| code0_half_ua | 64.91 uA | 0.55 uA |
| code127_half_ua | -64.57 uA | 0.98 uA |
| step_ua | 1.0195 uA | 0.0085 uA |
| gain_error_pct, about 1.0254 uA | -0.57% | 0.83% |

| End of range | Margin | 3 sigma of offset and DAC | Left |
|---|---|---|---|
| +60 uA, code 127 | 4.68 uA | 3.88 uA | 0.80 uA |
| -60 uA, code 0 | 4.80 uA | 3.04 uA | 1.76 uA |

The gain error spans -3.05% to +1.90% at 3 sigma.

This attempt doubled the rppd degeneration under the bias block's NMOS mirrors (xrn0, xrn1 and xrn2 from 38 to 76 um) and under the PMOS mirror that sets IBD (xrp3 and xrp4 from 46 to 92 um), in a copy of the cells, and ran the DAC's half of the target:

    signoff sim signoff/neebal.toml dac_range --corner tt --samples 30 -j 6

with the offset samples of the run above, through `benches/dac/budget.tcl`.

| Figure | Mean | Sigma |
|---|---|---|
| code0_half_ua | 64.68 uA | 0.54 uA |
| code127_half_ua | -64.35 uA | 0.97 uA |
| step_ua | 1.0160 uA | 0.0083 uA |
| gain_error_pct, about 1.0254 uA | -0.92% | 0.81% |

| End of range | Margin | 3 sigma of offset and DAC | Left |
|---|---|---|---|
| +60 uA, code 127 | 4.45 uA | 3.86 uA | 0.59 uA |
| -60 uA, code 0 | 4.58 uA | 3.02 uA | 1.55 uA |

The gain error spans -3.35% to +1.51% at 3 sigma, worse than before: the sigma hardly moved, so the bias mirrors are not the main part of the spread, and the mean fell by 0.35%. The change was not kept. The spread is the DAC's own units, which only more degeneration or more units reduce.
