# Attempt 6: 188 mV of degeneration on every DAC unit

Attempt 5 showed that the gain error's spread is the DAC's own units. Each unit's rsil went from 1160 to 1740 um, 188 mV at 8 uA instead of 125 mV, and the rsil of bits 2 to 0 and the half step grew in the same ratio, so every device keeps the unit's emitter voltage. The layout script draws the longer legs, and the DAC's configuration passes with them (DRC, LVS and the steps row at the five corners).

    make mismatch

on commit 50b7391, with the core, the DAC and the output stage simulated from their extracted layouts, at tt with 30 fixed-seed samples.

| Figure | Mean | Sigma |
|---|---|---|
| offset_ua | 0.11 uA | 0.85 uA |
| code0_half_ua | 64.94 uA | 0.34 uA |
| code127_half_ua | -64.59 uA | 0.63 uA |
| step_ua | 1.0199 uA | 0.0053 uA |
| gain_error_pct, about 1.0254 uA | -0.53% | 0.51% |

| End of range | Margin | 3 sigma of offset and DAC | Left |
|---|---|---|---|
| +60 uA, code 127 | 4.69 uA | 3.18 uA | 1.52 uA |
| -60 uA, code 0 | 4.83 uA | 2.74 uA | 2.10 uA |

The gain error spans -2.08% to +1.01% at 3 sigma, inside 3%, and both ends of the range are met.

`signoff sim signoff/neebal.toml dac_range --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic` on the same cells gave steps of 1.0135 uA (ss_hot) to 1.0241 uA (ff_cold), a +60 uA margin of 4.10 uA at least (ss_hot), and DACN at code 127 with the half step of 0.458 to 0.593 V. The sinks' base-collector junctions there are forward biased by 0.27 to 0.39 V (0.39 V at ss_hot). The fixed source's cascode keeps 0.347 V (ss_cold) to 0.744 V (ff_hot) in `operating_point` of the same run.
