# Output stage's wiring resistance

The output stage is the one drawn block that is extracted with resistance (`parasitics = "rc"` on its `[[cell]]` in `signoff/output_stage.toml` and in `benches/receiver.toml`, which `signoff/neebal.toml` and `benches/crossed/crossed.toml` share). The core and the DAC stay capacitance-only. The figure of the back_termination row is a sum of a few tens of ohms: each side's 50 ohm is the back-termination resistor, the follower's own 14 to 20 ohm, and the metal and vias between the merged emitters and the pad. A few ohms of wiring move the differential impedance by twice as much, against a window of 80 to 120 ohm. No other drawn block has a figure that rests on resistances this small.

## What the capacitance-only extraction missed

The earlier layout (commit 29e7c9c) signed off at 87.2 to 113.1 ohm on the capacitance-only extraction. The same layout extracted with resistance has 4.873 ohm between the emitters and the OUTP landing and 6.257 ohm on the OUTN side (`tclsh layout/wiring.tcl` on that extraction), and `signoff sim signoff/output_stage.toml output_impedance --corner tt,ss_hot` on it, with only the `[[cell]]` entry added, read 110.1 ohm at tt and 122.4 ohm at ss_hot, above the limit. The layout was redrawn so that both sides extract 3.67 ohm, and the back-termination was shortened from l = 1.03 um to 0.92 um, which gives 87.6 to 112.4 ohm over the five corners (see the note on the output stage layout).

## What it cost

| Run | Capacitance only, commit 29e7c9c | With resistance, commit 23d0b7c |
|---|---|---|
| `signoff extract signoff/output_stage.toml output_stage`, wall time | 2.4 s | 5.4 s |
| lines of the extracted output stage | 132 | 577 (276 wire resistors) |
| `signoff run signoff/output_stage.toml -j 2`, user CPU | 39.1 s | 40.1 s |
| `signoff sim signoff/neebal.toml ac --corner tt -j 1`, user CPU | 17.1 s | 20.5 s |
| `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --samples 0 -j 1`, user CPU | 360.8 s | 360.0 s |

The calibration command ran on commit be9a7b5, whose netlists are those of 23d0b7c, side by side with the same command on 29e7c9c on a machine shared with other simulations, and the two differ by 0.8 s. The resistive extraction costs a few seconds of Magic per extraction and nothing measurable in the whole-receiver transients. At tt and +60 uA the calibration ended at CODE 123 with 0.369 uA left (CODE 122 and 0.505 uA before), and at CODE 123 with 0.167 uA in the lower step and 0.368 uA after STEP fell. The receiver's ac rows with the resistive output stage are in the table below (`signoff sim signoff/neebal.toml ac --corner tt,ss_hot,ff_cold -j 2` on commit be9a7b5, and `--corner ss_cold,ff_hot` on commit 23d0b7c, whose netlists are the same).

| Corner | Transimpedance (dBohm) | Bandwidth (MHz) | Peaking (dB) | Flatness (dB) | Step (dB) | Bandwidth, STEP high (MHz) | Peaking, STEP high (dB) |
|---|---|---|---|---|---|---|---|
| tt | 75.28 | 2506 | 0.123 | 0.123 | 5.88 | 3027 | 0.158 |
| ss_hot | 75.15 | 1877 | 0.101 | 0.101 | 5.79 | 2334 | 0.110 |
| ss_cold | 76.01 | 2169 | 0.111 | 0.111 | 5.87 | 2593 | 0.117 |
| ff_cold | 75.03 | 3279 | 0.231 | 0.150 | 5.92 | 3900 | 0.268 |
| ff_hot | 74.21 | 2819 | 0.142 | 0.142 | 5.88 | 3476 | 0.211 |

## How the extraction models the stage

signoff labels every npn13G2 emitter, but the labels of one net merge, so all four emitters of a side meet the wiring at one point, the emitter of that side's leftmost follower. The extracted figure is therefore the path from that one follower, which counts its eight PCell Via1 (1.13 ohm) in full where the four followers share the current, and which made the end-fed buses of the earlier layout read 1.4 ohm apart. With each bus fed from the middle, the lumped point lies three pitches from the feed on both sides, and the extraction reads about 1 ohm a side above the path that the four followers see together. The error puts the design nearer the upper limit, not past it.

Magic counts the rppd's poly contacts as wiring (29 at 15 ohm, 0.52 ohm at each end), and the extracted resistors carry postsim=1, with which the kit's model drops 0.45 ohm from each end, so the contacts are counted once.

Magic's wire resistances are the typical values of the kit's technology file at every corner. Its high-resistance values (Via1 to Via4 at 20 ohm a cut against 9, the metals 17% higher) would add about 2.5 ohm a side by the same count, or 5 ohm to the differential figure at ss_hot, which the 7.6 ohm left to the upper limit covers. No signoff corner selects them.
