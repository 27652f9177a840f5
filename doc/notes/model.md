# Real-number model

`model/neebal_model.sv` is the receiver as the calibration and the long records see it. The net input current is the photocurrent plus the DAC's current, the receiver's own input offset and a shaped noise current. The output is a static limiter of that current times the transimpedance, followed by a two-pole response, and the comparator decides on the output against its own offset at the pins. The DAC's current is the fixed source less the weights of the set bits and the half step, and nothing while EN is low. STEP selects which of two sets of gain, poles, limiter, noise and offset is used, while the DAC and the comparator are shared. Every parameter is read from a file that `benches/model.tcl` writes at one corner. A bench may load another file, or edit the parameters in place and raise `plant_changed`.

| Port | Direction | Meaning |
|---|---|---|
| photocurrent | input, real | current into IN in A, the pair's difference |
| code, half, en | input | DAC controls, as the search logic drives them |
| step | input | STEP, high for the lower transimpedance step |
| cmp_clk | input | comparator strobe |
| cmp | output | comparator decision, taken at the rising edge of cmp_clk |
| differential | output, real | OUTP - OUTN in V |

| Parameter | Default | Meaning |
|---|---|---|
| PARAMETERS | "" | parameter file read at time 0, if given |
| SEED | 1 | seed of the noise |
| NOISE | 1 | 0 leaves the noise out |
| TIME_STEP | 0.01 | integration step in ns |

## Parameters

The parameters of STEP high carry `_low` before their unit in the file (`transimpedance_low_ohm`, `quality_low`). Every one of them comes from a run at the corner, and `benches/model.tcl` runs each deck once with a second pass at `alter vstep dc = <supply>` for STEP high.

| Parameter | Per step | Block run | Fit |
|---|---|---|---|
| transimpedance, natural frequency, quality | yes | core and output stage with the bias block, photodiode model, pads and load, AC from 1 kHz to 20 GHz | magnitude at 10 MHz, frequency where the phase has fallen 90 degrees below its 10 MHz value, magnitude there over the 10 MHz value |
| limit and sharpness out of IN and into IN | yes | the same chain, DC sweep of the input from -300 to +300 uA | see below |
| white, flicker, shelf, shelf corner, rising | yes | .noise of the receiver's blocks at CODE 64 from 10 kHz to 6 GHz, 20 points a decade | see below |
| input offset | yes | the offset testbench, DAC disabled, negated null current (`offset_ua`, `offset_low_ua`) | none |
| fixed source, seven weights, half step | no | bias block and DAC into a source at the input's own level, all bits low, each bit alone, then HALF | none |
| comparator offset | no | the comparator's offset testbench | none |

### Limiter

Each side of the null is a limiter x / (1 + |x / I|^p)^(1/p) of the input current x, with its own limit I and sharpness p, and the output is the transimpedance times that current. The transistors' DC transfer is divided by its slope at the null. On each side, I is set so that the limiter compresses by 1 dB exactly where the transfer does, and p is the least-squares fit of the transfer from the null to 1.25 times that side's compression point (`fit::limiter`). A fit over the whole sweep chose p near 4.5 to follow the hard clipping beyond compression, and then gave -67.9 dBc of second harmonic for a 40 uA fringe at tt against -49.1 dBc from the transistors' DC transfer. The range of 1.25 times the compression point keeps the harmonics of large fringes close, which is what the depth profile needs, and gives up the shape of the deep clipping.

The first model had one tanh, symmetric, with the mean of the two compression points. For a 40 uA fringe at 10 MHz it gave -64.9 dBc of second harmonic against -49.9 dBc on the transistors, so ghosts at twice a strong reflector's depth were hidden.

### Noise

The input-referred density of the receiver is not white. Below 100 kHz it rises as flicker noise, from about 100 kHz to a few MHz it sits on a shelf near 6 pA/rtHz, and above a few hundred MHz it rises with frequency as the input capacitance turns the input stage's voltage noise into current. The shelf is the dummy input stage's noise, which the reference filter (R_ref with C_ref, a corner near 3 MHz) passes to XF below its corner. It is fitted as

density^2 = white^2 (1 + flicker / f + shelf / (1 + (f / corner)^2) + (f / rising)^2)

by least squares of the relative error of density^2 over the whole sweep (`fit::noise_shape`), with the corner searched on a log scale. The fit follows the .noise densities within about 2% from 10 kHz to 6 GHz at tt. A first fit without the shelf left the density 3 dB low between 200 kHz and 3 MHz and the white level 8% high.

In the model, the white and rising terms share one normal draw a step, n[k] = a g[k] - b g[k-1], with a - b set by the white density and b by the rising term. Its density is white^2 plus a term in sin^2(pi f TIME_STEP), which follows (f / rising)^2 within 0.6 dB up to 800 MHz at the noise record's 0.25 ns. The flicker noise is a relaxation process a decade from 1 kHz to 100 MHz, all of equal variance, which sum to flicker / f within about 1 dB from 3 kHz to 30 MHz. The shelf is one more relaxation process at its corner. Each relaxation process is updated at 20 times its own frequency and held in between, and starts from a draw of its own spread when the parameters are loaded. Note that `$dist_normal` costs Icarus some microseconds a call, so a draw a step for every term made the model six times slower than the white-noise model. Shared draws and slow updates keep it within 1.6 times.

Above 6 GHz the noise is the fit's extrapolation. A record sampled at 2 GS/s from a model stepped at 20 ps therefore folds noise from up to 25 GHz into its band, shaped by the two poles only.

### Poles

The poles are stepped exactly for an input held over each step, with the matrix exponential of the second-order system worked out once when the parameters are loaded. A first version stepped them with semi-implicit Euler at 10 ps. That update turns unstable once the step exceeds about 0.8 / (2 pi f0), some 45 ps at ff_cold's 2.9 GHz, and at 10 ps the calibration record would take some 155 million steps. The exact update is stable at any step, so the calibration records run at 0.5 ns, the logic testbench's noiseless searches at 2 ns, and the fringe record at 20 ps. The figures of the selected step are copied into scalars when STEP or the parameters change, because Icarus indexes arrays slowly in the loop.

The model started its integration before the testbench had loaded any parameters, so its state became NaN and stayed there, and every decision read low. The integration now waits until a parameter file has been read.

## Agreement

The model testbench compares the model with the transistors at its corner and prints the figures below. The rows model and model_low judge the transimpedance at 10 MHz at each step against the whole receiver (at most 0.5 dB), and compression_low the ratio of the compression points of the two steps on each side (at least 1.8).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model against receiver at 10 MHz, STEP low (dB) | 0.0003 | 0.0002 | 0.0004 | 0.0003 | 0.0000 |
| model against receiver at 10 MHz, STEP high (dB) | 0.0007 | 0.0005 | 0.0006 | 0.0008 | 0.0006 |
| 1 dB compression out of IN, STEP low (uA) | 56.85 | 56.98 | 54.91 | 57.63 | 59.14 |
| 1 dB compression into IN, STEP low (uA) | 51.06 | 51.32 | 49.64 | 51.95 | 53.00 |
| 1 dB compression out of IN, STEP high (uA) | 112.25 | 111.05 | 108.10 | 114.44 | 116.91 |
| 1 dB compression into IN, STEP high (uA) | 101.45 | 100.93 | 98.58 | 103.60 | 105.28 |
| compression ratio, out of IN and into IN | 1.975, 1.987 | 1.949, 1.967 | 1.969, 1.986 | 1.986, 1.994 | 1.977, 1.986 |
| HD2 of a 40 uA fringe at 10 MHz, transistors (dBc) | -50.5 | -53.1 | -52.4 | -50.1 | -49.8 |
| HD2, model (dBc) | -47.4 | -48.8 | -48.9 | -47.6 | -47.8 |
| HD3, transistors (dBc) | -37.4 | -37.0 | -36.9 | -37.9 | -38.0 |
| HD3, model (dBc) | -36.8 | -36.7 | -36.4 | -37.4 | -37.3 |
| output noise, model over transistors, 1 to 800 MHz, STEP low (dB) | -0.07 | -0.13 | 0.02 | -0.10 | -0.24 |
| the same from 122 kHz to 1 GHz (dB) | -0.00 | -0.11 | -0.01 | -0.04 | -0.19 |
| output noise, 1 to 800 MHz, STEP high (dB) | 0.05 | -0.02 | 0.15 | -0.03 | -0.14 |
| the same from 122 kHz to 1 GHz (dB) | 0.16 | 0.05 | 0.16 | 0.03 | -0.06 |

These come from `make model-parameters` on commit 68dbf3a (`signoff sim signoff/neebal.toml model --corner C` at each corner), with the core, the DAC and the output stage extracted from their layouts (capacitance only) and the other blocks on their schematics. The compression points equal those of the schematic run on commit 15acffc to the printed digit, because a capacitance-only extraction leaves the DC transfer alone. On that schematic run the whole receiver did not step, because the step select was shorted to its pin in `cells/neebal.spice` (see the note on the step net's name), and the model missed the receiver with STEP high by 5.45 to 5.78 dB.

The harmonics of the transistors come from a 300 ns transient of the core, output stage and bias block with a 40 uA sine at 10 MHz, over its last two periods, and the model's from the same fringe in Icarus, both at STEP low. The model's second harmonic is 2.0 to 4.3 dB above the transistors', and its third within 0.7 dB. The output noise is the model's own record at CODE 64 (32768 samples at 0.25 ns, Hann window, its mean removed) against the .noise output density, integrated over the same band. The second band runs from the depth profile's first bin to its Nyquist frequency.

The chain and the receiver differ only by the DAC, the comparator and the level shifters on their nodes, which barely load them at 10 MHz. The planted fault that biases the output stage from the DAC's line moves the receiver by 6.2 dB and not the chain, and the model row catches it.

## Records

`make records` runs the model testbench at tt and then `benches/records.tcl` on its parameters. The depth profile is the fringe of a source whose wavenumber rises linearly over the record, from seven reflectors at depths that fall on bin centres, with the balanced input calibrated to CODE 64. The record is 16384 samples at 2 GS/s, 8.19 us, under a Hann window over its whole length, so a bin is 122.07 kHz wide and its noise bandwidth is 1.5 bins, 183.1 kHz. The strongest reflector, at 10 MHz, is the largest fringe whose fundamental stays within 1 dB of compression, found by bisection on noiseless tones, and the others are 20 to 70 dB below it. The dynamic range is that reflector's level over the mean power of a bin of the noise alone, which is the noisy record less a noiseless one with the same fringe, from the first bin to the Nyquist frequency. The spurs are the largest bin of the noiseless record away from the reflectors.

The drift record runs the search while the imbalance ramps from CAL until DONE, at rates up to 0.4 uA/us either way, from -60 to +60 uA in 7.5 uA steps and every 0.25 uA within 3 uA of zero. The tolerable drift is the largest rate below the first at which a search leaves more than 2 uA.

| Record | Value |
|---|---|
| largest fringe within 1 dB of compression, 10 MHz | 61.82 uA |
| dynamic range, that fringe over the mean noise power of a bin (183.1 kHz) | 79.7 dB |
| largest spur, noiseless (third harmonic of the strongest fringe, 30.03 MHz) | -26.2 dB |
| tolerable drift of the imbalance during a search | 0.20 uA/us |
| worst residual at 0.20 uA/us (-0.75 uA, CODE 63) | 1.939 uA |
| worst residual at 0.25 uA/us (+0.5 uA falling, CODE 64) | -2.517 uA |
| calibration from -64 to +64 uA, largest residual within +-60 uA, STEP low and STEP high | 0.744 uA, 0.744 uA |

These come from `tclsh benches/records.tcl build/model/tt/spec/model/tt/model.par OUTPUT` on commit 15acffc, with the tt parameters of `make model-parameters` (schematic core), which is what `make records` runs after its own model run.

## Not modelled

The DAC's settling through R_inj and C_byp (about 70 ns, against the 500 ns between a trial and its decision), the comparator's decision time and kickback, any dependence of the offsets on the code, the small-signal second harmonic below about 20 uA (the limiter has no quadratic term at its null), the chain's dynamic distortion, and the clipping beyond 1.25 times each compression point.
