# Offset and DAC range budget

The search reaches the ends of its range at +60 and -60 uA of imbalance. At +60 uA it needs about CODE 124, and the DAC gives at most CODE 127 with the half step, so the receiver's own input-referred offset and the DAC's error at its ends must together stay inside that margin at 3 sigma. The receiver's offset is the input current that nulls the output with the DAC disabled (`offset_input`, positive into IN). The search then ends near CODE = 124 - offset at +60 uA and near CODE = 4 - offset at -60 uA.

The DAC's gain is a designed value. IBD is 21/16 of IBIAS, 131.25 uA, from a cascoded mirror whose two sides work at the same drain voltage, and it feeds a reference of sixteen units at the sinks' own current density. One step is therefore 21/16 of 100 uA over 128 units, 1.0254 uA, and the full scale at CODE 127 with the half step is 65.1 uA. The gain error is the mean step over codes 0 to 127 against that value, and it must stay within 3% at 3 sigma.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| `benches/blocks/offset_input.sp` | bias, core, output stage, comparator and 100 ohm load, the DAC with EN low, the photodiodes balanced | `offset_ua`, and its split into `input_stage_ua` (X against XR at zero input), `reference_ua` (XR against XF) and `gain_stage_ua` (the rest), then `offset_low_ua` with STEP high |
| `benches/blocks/dac_range.sp` | bias and DAC, DACN through R_inj into eight diode-connected npn13G2 that hold the input's own VBE | current at codes 0, 4, 64, 72, 124 and 127, with and without the half step, the steps at codes 4, 72 and 124, `step_ua`, `gain_error_pct` about the design step, `margin_plus60_ua` and `margin_minus60_ua`, and DACN at both ends |

`make mismatch` runs both at tt with 30 fixed-seed samples into `build/mismatch/`, and `benches/dac/budget.tcl` then combines them into the margins below, once with the offset of each step. Until the drawn core carries the step switches, `offset_input` runs on the schematics of all its blocks (`--schematic`), while `dac_range` runs on the extracted DAC. The samples are repeatable, because signoff seeds sample N with seed N. The kit draws the devices in netlist order and the bias block comes first, so a change in the number of mismatched devices in the bias block gives the core other draws under the same seeds.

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

At code 0 the DAC's output is the fixed source alone, and at code 127 it is the sinks less the fixed source, so the reference's error cancels partly at code 127 and not at all at code 0. Each term below comes from a 30-sample run of `dac_range` at tt on the schematic in which only the named devices carry mismatch. These runs were made before the bit switches were widened, which moved the total spreads by under 0.001 uA.

| Contributor | Code 0 | Code 127 | Gain |
|---|---|---|---|
| fixed-source copy, eight units | 0.36 uA | 0.36 uA | |
| bit 6, eight units | | 0.36 uA | 0.27% |
| bit 5, four units | | 0.27 uA | 0.20% |
| bits 4 to 0 and the half step | 0.01 uA | 0.22 uA | 0.17% |
| DAC reference, sixteen units | 0.23 uA | 0.23 uA | 0.35% |
| fixed-source PMOS mirror (xmpd, xmpo) | 0.15 uA | 0.15 uA | |
| IBD's PMOS mirror (xmp4, xmp3 and their resistors) | 0.10 uA | 0.10 uA | 0.15% |
| IBD's NMOS mirror (xmn0, xmn2 and their resistors) | 0.08 uA | 0.08 uA | 0.12% |

Every unit of the array spreads about 1.6% on its own at 125 mV of degeneration and about 1.2% at the final 188 mV (the kit's 10% area spread), so the sinks and the fixed copy are the largest terms. The table above is from the 125 mV design.

The steps fall below the design value by the base current of every unit, which the reference's diode gives up from IBD. At the five corners (bias and DAC, schematic, no mismatch) the mean step is 1.0203 uA at tt, 1.0166 uA at ss_cold, 1.0139 uA at ss_hot, 1.0241 uA at ff_cold and 1.0237 uA at ff_hot, so the gain error without mismatch is -0.12% to -1.12%.

## Results

Every figure is at tt with 30 fixed-seed samples. The margin is the DAC's mean end of range less 60 uA, corrected by the mean offset. The gain error of the first four rows is about 1 uA a step, and that of the last row about the design step.

| Run | Offset sigma | Code 0 sigma | Code 127 sigma | +60 uA margin, 3 sigma | -60 uA margin, 3 sigma | Gain error, mean and 3 sigma span |
|---|---|---|---|---|---|---|
| first cut | 1.54 uA | 0.90 uA | 1.17 uA | 3.99, 5.81 uA | 4.62, 5.35 uA | 1.26%, up to 5.35% |
| `make mismatch` on the cells | 1.24 uA | 0.89 uA | 1.18 uA | 3.97, 5.14 uA | 4.64, 4.59 uA | 1.27%, up to 5.44% |
| a copy with the changes outside the gain stage and DAC | 0.93 uA | 0.79 uA | 1.01 uA | 4.22, 4.12 uA | 4.11, 3.66 uA | 1.04%, up to 4.43% |
| `make mismatch` on the cells with those changes, core drawn and extracted | 0.92 uA | 0.79 uA | 1.01 uA | 3.97, 4.09 uA | 4.35, 3.63 uA | 1.04%, up to 4.40% |
| `make mismatch` on the designed gain and one unit, DACN through R_inj, core extracted | 1.03 uA | 0.50 uA | 0.72 uA | 4.85, 3.77 uA | 4.67, 3.43 uA | -0.53%, -2.42% to +1.36% |
| the same with the DAC and the output stage drawn and extracted | 0.85 uA | 0.55 uA | 0.98 uA | 4.68, 3.88 uA | 4.80, 3.04 uA | -0.57%, -3.05% to +1.90% |
| 188 mV on every DAC unit, drawn and extracted | 0.85 uA | 0.34 uA | 0.63 uA | 4.69, 3.18 uA | 4.83, 2.74 uA | -0.53%, -2.08% to +1.01% |
| the same, offset on the schematics, STEP low | 0.69 uA | 0.34 uA | 0.63 uA | 4.71, 2.82 uA | 4.81, 2.31 uA | -0.53%, -2.08% to +1.01% |
| the same, offset on the schematics, STEP high | 1.28 uA | 0.34 uA | 0.63 uA | 4.64, 4.30 uA | 4.88, 3.98 uA | |

The fifth row is attempt 4, with the offset from the extracted core and the DAC on its schematic at the DACN that R_inj sets (0.53 V at code 127 with the half step, 1.11 V at code 0). Its offset spreads 1.03 uA because the bias block's new devices move the core's draws, and the same samples with the fourth row's bias block give 0.93 uA. Once the DAC and the output stage were drawn, their extracted devices took other draws, and the gain error reached -3.05% at 3 sigma (the sixth row, attempt 5, which also tried more degeneration in the bias mirrors without effect). The last row is the design in the cells, attempt 6, with every DAC unit at 188 mV of degeneration and everything drawn simulated from its layout. The range is met with 1.52 uA to spare at +60 uA and 2.10 uA at -60 uA, and the gain error is met. The last two rows are attempt 7, the same cells with the offset taken in both steps on the schematics (see the lower step below). The records of the seven attempts are under `runs/dac-range-offset/`.

## Lower step

With STEP high, R_F and R_B halve with the transimpedance, and the gain and output stages' offsets, which reach the input through the transimpedance, count twice there. The search then ends near CODE = 124 - offset_low at +60 uA, and the range must hold that offset's spread at 3 sigma too. The DAC is the same in both steps. `make mismatch MISMATCH_JOBS=1` on commit 8409f64 (attempt 7, offset on the schematics, DAC extracted) gave:

| Step | Offset mean | Offset sigma | +60 uA margin, 3 sigma, left | -60 uA margin, 3 sigma, left |
|---|---|---|---|---|
| STEP low | 0.12 uA | 0.69 uA | 4.71, 2.82, 1.90 uA | 4.81, 2.31, 2.51 uA |
| STEP high | 0.06 uA | 1.28 uA | 4.64, 4.30, 0.35 uA | 4.88, 3.98, 0.90 uA |

The range is met in both steps with these draws, but only 0.35 uA is left at +60 uA in the lower step. With the 1.55 uA sigma that the design review of the architecture (row 30) found on a schematic copy with other draws, the +60 uA end would be 0.38 uA short. A search that ends at code 127 in that tail leaves the imbalance beyond the range as residual, and the specification's 2 uA must cover it. The rows residual_low_mismatch and residual_switched_mismatch take 8 whole-receiver samples at +60 uA in the lower step for it (see the note on calibration in the lower step). On the copy of that commit with the STEP shifter's node repaired, their final codes were 120 to 124 and their residuals 0.09 to 0.84 uA, so none of those samples ended at the range's edge.

With the core drawn with its switches, `make mismatch MISMATCH_JOBS=3` on commit 68dbf3a (attempt 8, core, DAC and output stage extracted) gave:

| Step | Offset mean | Offset sigma | +60 uA margin, 3 sigma, left | -60 uA margin, 3 sigma, left |
|---|---|---|---|---|
| STEP low | 0.04 uA | 0.84 uA | 4.63, 3.15, 1.48 uA | 4.90, 2.70, 2.19 uA |
| STEP high | 0.01 uA | 1.66 uA | 4.60, 5.33, -0.73 uA | 4.93, 5.08, -0.15 uA |

In the lower step the range is short at 3 sigma by 0.73 uA at +60 uA and by 0.15 uA at -60 uA. The 2 uA of residual covers that shortfall, and the lower step's residual rows show it on 8 whole-receiver samples. Widening the range would take a larger DAC gain, which moves the upper step's steps and the ends of its range, or a smaller offset from the gain and output stages.

The steps that end the search, from the last row's run:

| Step | Mean | Sigma |
|---|---|---|
| code 3 to 4 | 1.02 uA | 0.06 uA |
| code 71 to 72 | 1.04 uA | 0.12 uA |
| code 123 to 124 | 1.02 uA | 0.06 uA |

## Limits of these runs

Mismatch was run at tt only. At ss_hot the nominal step of the final design is 1.0135 uA, which leaves 4.10 uA of nominal margin at +60 uA against the 3.18 uA that the tt spread needs at 3 sigma. At the crossed corners of `benches/crossed/crossed.toml` the least nominal margin at +60 uA was 4.25 uA with the 125 mV units (ss_hot_bcs, 2.97 uA before the gain was designed); the crossed corners were not run on the final 188 mV units.
