# Core layout

`layout/core.py` draws the core from the kit's PCells in one row of devices between two routing channels, with the filter and bypass capacitors in a row below. `make layout` writes `build/gds/core.gds`, and `make layout-picture` renders `doc/core-layout.png` from it.

## Floorplan

The row holds, from left to right, the R_B pair and R_inj, the common-centroid group of both stages' Q1, the two input cascodes, the R_F and R_C pairs and R_ref, the gain pair's common-centroid group, R_E and the tails, the gain-stage cascodes and loads, and the base-current replica with its PMOS in one well. Every resistor pair stands side by side in one orientation with a dummy of the same size at each edge, tied to VSS at both ends. The Q1 group is ordered signal, dummy, dummy, signal twice over, and the gain pair A, B, B, A over its whole length, so each side has the same centroid.

Each pin reaches its net through a Metal3 strap to one Metal4 track in the channel above or below the row, and nets that need both channels cross the row on Metal5. The tracks next to the row carry IN, INR, X and XR. FB is kept several tracks away from X in the lower channel, because capacitance from X to FB acts as a feedback capacitor and costs bandwidth (see the note on the overdamped input loop). The capacitor row sits below the lower channel, away from IN, FB and X. Each top plate reaches its track on TopMetal1 and each bottom plate reaches VSS on Metal5.

## Faults met while drawing

| Failure | Cause | Fix |
|---|---|---|
| Every PCell of the first draft sat mirrored and in the wrong place | `pya.DTrans(x, y)` with two numbers is read as a rotation code and a mirror flag, not as a displacement | Placements use `pya.DTrans(rotation, pya.DVector(x, y))` |
| The script raised `SystemExit` on a placement conflict and KLayout exited 0 with no GDS | KLayout's batch mode swallows `SystemExit` | Conflicts raise `RuntimeError`, which makes KLayout exit 1 |
| LVS: X and XR lacked their C_F top plates | The PCell's TopMetal1 on a 3.6 um cap_cmim is smaller than its bounding box suggests, so the TopMetal1 strap stopped 0.14 um short of it | The strap was taken from the PCell's own TopMetal1 shape (C_F was later removed from the design) |
| LVS: both PMOS bodies open; DRC: LU.a, NW.b1 and NBL.d | The PMOS wells and the ntap1's well were drawn apart, so the tie reached neither device | One NWell covers both PMOS and their tie |
| DRC: pSD.b between neighbouring npn13G2 | Their pSD frames stood 0.3 um apart, under the 0.31 um minimum | Neighbouring npn13G2 abut, so their pSD merges |
| DRC: off-grid Cont, GatPoly and Metal1 in one tail | 37.5 um in eight fingers gives 4.6875 um fingers, off the 5 nm grid | Finger counts are chosen so that each finger is on the grid; via centres are snapped to it |
