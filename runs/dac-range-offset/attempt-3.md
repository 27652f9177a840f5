# Attempt 3: attempt 2 with the input stage, output stage and bias mirrors resized

This was first run on a copy of the tree, and then taken into the project's cells. Over attempt 2 the copy had Q1 as eight instances of Nx=1 in each input stage, R_F and R_B at twice their width and length, each output follower as four instances of Nx=1, and the bias block's xmn0 and xmn1 at 40 um by 4 um. These changes are now in the project's cells.

    signoff sim signoff/neebal.toml offset_input --corner tt --samples 30
    signoff sim signoff/neebal.toml dac_range --corner tt --samples 30

Both are on the schematic of the copy, at tt with 30 fixed-seed samples.

| Figure | Mean | Sigma |
|---|---|---|
| offset_ua | 0.19 uA | 0.93 uA |
| code127_half_ua | -64.03 uA | 1.01 uA |
| code0_half_ua | 64.29 uA | 0.79 uA |
| gain_error_pct | 1.04% | 1.13% |

| End of range | Margin | 3 sigma of offset and DAC | Left |
|---|---|---|---|
| +60 uA, code 127 | 4.22 uA | 4.12 uA | 0.10 uA |
| -60 uA, code 0 | 4.11 uA | 3.66 uA | 0.44 uA |

Both ends are met, the +60 uA end by 0.1 uA only. The DAC's gain error still reaches 4.4% at 3 sigma against 3%, from the bias block's 1% high IBD (65.3 uA at tt) and from the spread of the reference, the bias mirrors and bit 6.

## On the project's cells, with the core extracted

The same changes were then made in the project's cells, the core was drawn, and `make mismatch` was run on them. `offset_input` now simulates the extracted core; `dac_range` has no core in it. Both at tt with 30 fixed-seed samples.

| Figure | Mean | Sigma |
|---|---|---|
| offset_ua | -0.06 uA | 0.92 uA |
| code127_half_ua | -64.03 uA | 1.01 uA |
| code0_half_ua | 64.29 uA | 0.79 uA |
| gain_error_pct | 1.04% | 1.12% |

| End of range | Margin | 3 sigma of offset and DAC | Left |
|---|---|---|---|
| +60 uA, code 127 | 3.97 uA | 4.09 uA | -0.12 uA |
| -60 uA, code 0 | 4.35 uA | 3.63 uA | 0.72 uA |

The +60 uA end misses by 0.12 uA at 3 sigma. Against the copy, most of the difference is in the mean offset, -0.06 uA here and +0.19 uA there. This is the best figure of the three attempts on the project's own cells, and the row stays in `signoff/pending`.
