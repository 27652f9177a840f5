# Core layout

`layout/core.py` draws the core from the kit's PCells in one row of devices between two routing channels, with the filter and bypass capacitors in a row below. `make layout` writes `build/gds/core.gds`, and `make layout-picture` renders `doc/core-layout.png` from it.

## Floorplan

The row holds, from left to right, the R_B pair and the second R_B pair, R_inj, the common-centroid group of both stages' Q1, the two input cascodes, the R_F pair and the second R_F pair, the lower step's two damping capacitors and four switches, the R_C pair and R_ref, the gain pair's common-centroid group, R_E and the tails, the gain-stage cascodes and loads, and the base-current replica with its PMOS in one well. Every resistor pair stands side by side in one orientation with a dummy of the same size at each edge, tied to VSS at both ends, so the second R_F and the second R_B of the signal and dummy stages are matched pairs of their own like the first. The Q1 group is ordered signal, dummy, dummy, signal twice over, and the gain pair A, B, B, A over its whole length, so each side has the same centroid.

Substrate ties (ptap1) stand between the groups, so that every part of the N+Activ outside NWell, the NMOS diffusions, lies within 20 um of one (the kit's LU.b): one at each end of the lower step's four switches, and one between the two 26.7 um tails and one after them. `check_ties` in `layout/draw.py` measures the distance from every part of that N+Activ to the nearest tie, and the script writes no GDS when any part is farther than 20 um. It stands in for LU.b because the kit's deck, which signoff runs, flags an N+Activ shape only when no tie lies within 20 um of any of it, so a long device with a tie near one end passes there. With these ties, `signoff run signoff/core.toml --only drc,lvs` found no DRC violation and matched LVS, and at tt, with the core, the DAC and the output stage extracted, `signoff sim signoff/neebal.toml ac` gave 2503.5 MHz of bandwidth and `stability` a phase margin of 67.26 degrees for the signal loop, against 2505.8 MHz and 67.29 degrees on the layout without the three ties.

Each pin reaches its net through a Metal3 strap to one Metal4 track in the channel above or below the row, and nets that need both channels cross the row on Metal5. The tracks next to the row carry IN, INR, X and XR. FB is kept several tracks away from X in the lower channel, because capacitance from X to FB acts as a feedback capacitor and costs bandwidth (see the note on the overdamped input loop). The capacitor row sits below the lower channel, away from IN, FB and X. Each top plate reaches its track on TopMetal1 and each bottom plate reaches VSS on Metal5.

## Lower step

The four switches (`xmsf` 40 um and `xmsb` 10 um of both stages, all sg13_hv_nmos at 0.45 um) stand side by side in one orientation, signal before dummy, between two ptap1. The R_F switches' drains are FB and FBR, on the PCell's four inner diffusions as in the schematic, and go down to the lower channel from the middle drain, which `mos(..., drain_side="b")` in `layout/draw.py` adds; the default is unchanged, and the DAC's and the output stage's GDS are the same (XOR empty on every layer, same bounding boxes). Their sources fs and fsr take the lower channel's eighth and ninth tracks, four tracks out from FB and FBR, and STEP takes the thirteenth, labelled on its track. The R_B switches' drains bs and bsr run in the upper channel to the second R_B pair at the far left, on either side of the VSS track, which keeps them apart (1.0 fF between them against 19 fF when they were neighbours).

Each damping capacitor (cap_cmim 2.6 by 2.6 um, about 10 fF) stands between the second R_F pair and the switches. Its top plate rises on TopMetal1 to X or XR in the upper channel and its bottom plate falls on Metal5 to fs or fsr in the lower one, so no FB wiring comes near X. The capacitors were added because the extracted core peaked by 1.8 dB in the lower step without them (see the note on the lower step's damping).

## Size and wiring

The core is 726.5 by 185.7 um, 0.135 mm2 (`core.area_um2` = 134930 um2 in `signoff run signoff/core.toml`), against 726.5 by 179.7 um, 0.131 mm2, before the lower step. The device row is 580.5 um long and ends inside the capacitor row, which sets the width, and the lower step's five tracks (fs, fsr and STEP below, bs and bsr above) add 6 um of height.

Wiring capacitance of the nets that the lower step touches, from `signoff extract signoff/core.toml core` on the final layout, with the old layout of commit 8a68db3 extracted the same way in brackets:

| Net, signal and dummy | To VSS | Largest couplings |
|---|---|---|
| X, XR | 40.0 and 14.0 fF (32.4 and 8.7) | X to XR 11.9 fF (5.1) |
| IN, INR | 36.9 and 40.5 fF (35.8 and 38.9) | IN to INR 12.1 fF (10.8) |
| FB, FBR | 4.7 and 4.3 fF (0.9 and 1.0) | FB to FBR 4.1 fF; FB to fs 3.2 fF, mostly inside the switch |
| fs, fsr | 5.4 and 6.0 fF | fs to fsr 3.4 fF; to STEP 2.2 and 2.5 fF |
| bs, bsr | 32.6 and 30.2 fF | bsr to VCC 9.5 fF; bs to bsr 1.0 fF |
| STEP | 18.7 fF | FB and FBR 1.6 and 1.7 fF |

X and XR have no capacitance to FB or FBR above 0.02 fF, and 0.3 fF to fs or fsr, beside the 10 fF damping capacitor that stands there on purpose.

## Results

`signoff run signoff/core.toml` in the clean-clone run of `.ci/run` on commit 5a391af ends in SIGNOFF PASS: DRC clean, LVS match, the planted fault caught by LVS, and the phase margins of both input loops with the core alone (signal and dummy, degrees):

| Corner | Upper step | Lower step |
|---|---|---|
| tt | 67.3, 89.6 | 70.0, 93.5 |
| ss_hot | 72.8, 93.8 | 73.3, 95.6 |
| ss_cold | 68.3, 91.0 | 71.3, 94.8 |
| ff_cold | 63.2, 85.9 | 67.3, 91.3 |
| ff_hot | 67.1, 88.5 | 68.8, 91.9 |

The receiver's figures with the core, the DAC and the output stage extracted are in the note on the lower step's damping, from `signoff sim signoff/neebal.toml ac stability noise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`.

## Faults met while drawing

| Failure | Cause | Fix |
|---|---|---|
| Every PCell of the first draft sat mirrored and in the wrong place | `pya.DTrans(x, y)` with two numbers is read as a rotation code and a mirror flag, not as a displacement | Placements use `pya.DTrans(rotation, pya.DVector(x, y))` |
| The script raised `SystemExit` on a placement conflict and KLayout exited 0 with no GDS | KLayout's batch mode swallows `SystemExit` | Conflicts raise `RuntimeError`, which makes KLayout exit 1 |
| LVS: X and XR lacked their C_F top plates | The PCell's TopMetal1 on a 3.6 um cap_cmim is smaller than its bounding box suggests, so the TopMetal1 strap stopped 0.14 um short of it | The strap was taken from the PCell's own TopMetal1 shape (C_F was later removed from the design) |
| LVS: both PMOS bodies open; DRC: LU.a, NW.b1 and NBL.d | The PMOS wells and the ntap1's well were drawn apart, so the tie reached neither device | One NWell covers both PMOS and their tie |
| DRC: pSD.b between neighbouring npn13G2 | Their pSD frames stood 0.3 um apart, under the 0.31 um minimum | Neighbouring npn13G2 abut, so their pSD merges |
| DRC: off-grid Cont, GatPoly and Metal1 in one tail | 37.5 um in eight fingers gives 4.6875 um fingers, off the 5 nm grid | Finger counts are chosen so that each finger is on the grid; via centres are snapped to it |
| LVS: the port STEP had no label on a drawn shape of the top cell | The lower step was in the schematic and not yet drawn | R_F2, R_B2, their switches and a labelled STEP track were drawn in both stages |
| DRC: V4.b, Via4 space, at (287.6, -52.3) | The middle VSS riser, placed at half the row's length, moved with the longer row to 0.33 um from a C_ref bottom plate's Metal5 strap on the same VSS track | Each bottom plate's strap moves inwards until it is clear of every riser, through `clear_x` in `layout/draw.py`, which now takes a step of either sign |
| The planted fault no longer applied (hunk failed) | Its context was the old line after the R_F pair, which is now the second R_F pair | The patch was remade against the new script; LVS still catches it |
| LU.b, found outside signoff, at (237.22, 0), (422.825, 0) and (439.745, 0): the first R_F switch and both tails had parts farther than 20 um from a substrate tie | Ties stood only beyond each group's ends, and the kit's deck in signoff checks whole shapes, not each part | A ptap1 before the switches, between the tails and after them; `check_ties` now measures every part at each `make layout` |
