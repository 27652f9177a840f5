# residual_switched_mismatch: its draws and their analysis

The row takes a search made with STEP high at +60 uA, then STEP switched low, in 8 fixed-seed mismatch samples at tt, against 2 uA. It was met at 1.83 uA (sample 6) in the clean-clone runs of commits 6d1af94 and f291a73. In the clean-clone run of commit eb8195d, whose netlists carry the output stage extracted with its wiring resistance, the decoupling and the package's 0.2 ohm a pin, two samples missed:

| Sample | Code | Residual, STEP high (uA) | After STEP fell (uA) | Earlier netlists, after STEP fell (uA) |
|---|---|---|---|---|
| nominal | 123 | -0.164 | -0.365 | 0.507 |
| 1 | 123 | 0.653 | 0.032 | -0.205 |
| 2 | 126 | 0.040 | -1.583 | -1.736 |
| 3 | 123 | -0.425 | -0.619 | -0.827 |
| 4 | 123 | -0.677 | -1.251 | -0.424 |
| 5 | 126 | -0.550 | -2.106 | -1.258 |
| 6 | 119 | 0.387 | 2.016 | 1.834 |
| 7 | 124 | -0.185 | -1.354 | -1.612 |
| 8 | 122 | 0.241 | 0.425 | 0.187 |

`signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --at step=1 --samples 8` on commit 1e108dd, with a stand-in ngspice that refused every deck at reltol 1e-3 and 5e-4 so that all nine runs ran at 1e-4, gave the same figures to 0.0002 uA, so the looser tolerance of the clean-clone run is not the cause.

## Analysis

A trim made with STEP high cancels the receiver's own offset in that step. The gain and output stages' offsets refer to the input through the transimpedance, and the input stages' through R_F, and both halve with STEP high, so the offset with STEP high is about twice the offset with STEP low. After STEP falls the residual is therefore the trim's own residual plus about the STEP-low offset, 0.84 uA sigma at tt (`make mismatch`, attempt 8 under `runs/dac-range-offset/`), and over the 8 samples the change when STEP fell spreads 1.06 uA sigma about -0.49 uA. With the trim's own quantisation of up to about 0.7 uA on top, a limit of 2 uA is about two sigma, so some of 8 samples miss in most draws: the earlier netlists' draw met it by 0.17 uA. The datasheet's calibration rule already tells the host to search again after switching STEP, because of exactly this offset.

Two things moved the draw. The extracted output stage is a new netlist, so the mismatch draw of its devices differs. And signoff's extraction merges the labels of each side's four follower emitters at one follower, so each side's DC current meets its bus at a point that is not the mirror of the other side's, although the drawn stage is a mirror image: the extracted receiver has a nominal input offset of 0.19 uA with STEP low and 0.39 uA with STEP high (model parameters of `make model-parameters` on commit 79e6d36, against 0.002 and 0.003 uA before), and the nominal residual after STEP fell moved from 0.0003 to -0.20 uA from the residual before it. Without that shift sample 5 would meet the limit and sample 6 would miss it by about 0.2 uA.

## The draw of the layout with every substrate tie

The core and the DAC gained substrate ties in commit ba050ad, with no device, size or connection changed. Their extracted netlists hold the same devices in another order, and signoff's fixed seeds draw each device's mismatch in netlist order, so the 8 samples of the clean-clone run of that commit are a new draw of the same spread. The nominal run gave the same figures to 0.0001 uA (code 123, -0.1643 uA with STEP high and -0.3651 uA after STEP fell), and every sample met the row:

| Sample | Code | Residual, STEP high (uA) | After STEP fell (uA) |
|---|---|---|---|
| 1 | 121 | 0.276 | 0.929 |
| 2 | 125 | -0.593 | -1.693 |
| 3 | 124 | -0.389 | -0.663 |
| 4 | 122 | -0.306 | -0.262 |
| 5 | 123 | -0.228 | -0.050 |
| 6 | 123 | 0.417 | 0.270 |
| 7 | 123 | 0.499 | -0.081 |
| 8 | 121 | -0.128 | 0.141 |

Over these samples the change when STEP fell spreads 0.54 uA sigma about -0.12 uA, against 1.06 uA about -0.49 uA in the draw above. Both are estimates from 8 samples of one spread, which the 0.84 uA sigma of the 30-sample offset run sits between, so the limit is still about two sigma and a later change that reorders the extracted devices can draw a miss again. The row is met in this run and has left `signoff/pending`, which holds only what fails.

## What would meet it in every draw

Halving the receiver's offset with STEP low, which needs about four times the area in the devices that set it, or a search in the step that is imaged, which the datasheet asks for. No design attempt has been made; the best figure of the earlier draw was 2.106 uA and of this draw 1.693 uA.
