# Offset and DAC range budget

The search reaches the ends of its range at +60 and -60 uA of imbalance. At +60 uA it needs about CODE 124, and the DAC gives at most CODE 127 with the half step, so the receiver's own input-referred offset and the DAC's error at its ends must together stay inside that margin at 3 sigma. The receiver's offset is the input current that nulls the output with the DAC disabled (`offset_input`, positive into IN). The search then ends near CODE = 124 - offset at +60 uA and near CODE = 4 - offset at -60 uA.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| `benches/blocks/offset_input.sp` | bias, core, output stage, comparator and 100 ohm load, the DAC with EN low, the photodiodes balanced | `offset_ua`, and its split into `input_stage_ua` (X against XR at zero input), `reference_ua` (XR against XF) and `gain_stage_ua` (the rest) |
| `benches/blocks/dac_range.sp` | bias and DAC, DACN held at 0.85 V | current at codes 0, 4, 64, 72, 124 and 127, with and without the half step, the steps at codes 4, 72 and 124, and `gain_error_pct` |

`make mismatch` runs both at tt with 30 fixed-seed samples into `build/mismatch/`. The samples are repeatable, because signoff seeds sample N with seed N, and two runs of the target gave the same figures to the last digit.

## Contributors to the offset

Each term below is the shift of `offset_ua` when one device's area, one resistor's length or one MOS threshold is moved alone, times its own spread in the kit's mismatch models. They come from probe copies of the `offset_input` circuit at tt on the schematic of the first cut, with the spreads read from the devices of the 30 samples.

| Contributor | Sigma, first cut | Change |
|---|---|---|
| Q1 against the dummy's Q1, four instances each | 0.89 uA | proposed, eight instances of Nx=1 each (0.63 uA) |
| gain pair, four instances a side | 0.69 uA | eight instances a side (0.49 uA), in the cells |
| output followers, one instance each | 0.65 uA | proposed, four instances of Nx=1 each (0.32 uA) |
| R_B pair | 0.35 uA | proposed, twice the width and length (0.17 uA) |
| R_F pair | 0.27 uA | proposed, twice the width and length (0.13 uA) |
| gain-stage loads | 0.19 uA | 2.25 times the area (0.13 uA), in the cells |
| gain-stage tails | 0.13 uA | none |
| R_C pair, R_ref, cascodes, base-current replica | under 0.06 uA each | none |
| sum of squares | 1.39 uA | |

The 30-sample run of the first cut gave 1.54 uA sigma. Its systematic part is small, -0.11 uA at tt, because the replica returns the gain pair's base current to XF.

## DAC error at the ends

At code 0 the DAC's output is the fixed source alone, and at code 127 it is the sinks less the fixed source, so the reference's error cancels partly at code 127 and not at all at code 0. The table gives the first cut's terms from probe runs of `dac_range` at tt, in the same way as above.

| Contributor | Code 0 | Code 127 |
|---|---|---|
| bias block's NMOS mirror that sets IBD (xmn0, xmn1) | 0.49 uA | 0.48 uA |
| DAC reference, eight instances | 0.47 uA | 0.46 uA |
| fixed-source copy, eight instances | 0.47 uA | 0.47 uA |
| bit 6, eight instances | | 0.47 uA |
| bit 5 | | 0.23 uA |
| bias block's PMOS mirror (xmp0, xmp3) | 0.17 uA | 0.16 uA |
| fixed-source PMOS mirror | 0.10 uA | 0.10 uA |

## Results

Every figure is from the schematic at tt with 30 fixed-seed samples. The margin is the DAC's mean end of range less 60 uA, corrected by the mean offset.

| Run | Offset sigma | Code 0 sigma | Code 127 sigma | +60 uA margin, 3 sigma | -60 uA margin, 3 sigma | Gain error, mean and mean plus 3 sigma |
|---|---|---|---|---|---|---|
| first cut | 1.54 uA | 0.90 uA | 1.17 uA | 3.99, 5.81 uA | 4.62, 5.35 uA | 1.26%, 5.35% |
| `make mismatch` on the cells | 1.24 uA | 0.89 uA | 1.18 uA | 3.97, 5.14 uA | 4.64, 4.59 uA | 1.27%, 5.44% |
| a copy with the changes outside the gain stage and DAC | 0.93 uA | 0.79 uA | 1.01 uA | 4.22, 4.12 uA | 4.11, 3.66 uA | 1.04%, 4.43% |
| `make mismatch` on the cells with those changes, core drawn and extracted | 0.92 uA | 0.79 uA | 1.01 uA | 3.97, 4.09 uA | 4.35, 3.63 uA | 1.04%, 4.40% |

The second row is the first `make mismatch` on the cells, with the gain stage and DAC changed and the rest as in the first cut. The range was not met at +60 uA (1.2 uA short at 3 sigma), and the DAC's gain error reached 5.4% at 3 sigma against 3%. The third row is a copy that also held Q1 as eight instances, R_F and R_B at four times their area, four-instance output followers and larger bias mirrors (xmn0 and xmn1 at 40 um by 4 um). Those changes were then taken into the cells, and the core was drawn. On the extracted core the range is met at -60 uA with 0.72 uA to spare and missed at +60 uA by 0.12 uA, and the gain error reaches 4.4% at 3 sigma. The records of the three attempts are under `runs/dac-range-offset/`.

The gain error has a systematic part. IBD is 65.3 uA at tt rather than 64 uA, because the bias block's xmp3 and xmp0 work at different drain voltages, and every DAC current scales with it. The same 2% helps the range, so closing the gain error without losing range margin needs the spreads cut as well.

The steps that end the search were measured in the same run on the cells.

| Step | Mean | Sigma |
|---|---|---|
| code 3 to 4 | 1.04 uA | 0.11 uA |
| code 71 to 72 | 1.05 uA | 0.20 uA |
| code 123 to 124 | 1.03 uA | 0.11 uA |

## Open

The range at +60 uA (0.12 uA short at 3 sigma) and the DAC's gain error (4.4% at 3 sigma against 3%) are not met, and both stand in `signoff/pending`. The next step is more separate instances for the DAC's fixed copy and bit 6 (about 21 mm of rsil each for sixteen instances), or a correction of IBD's level. The corners were not run under mismatch.
