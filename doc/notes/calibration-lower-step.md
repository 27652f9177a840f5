# Calibration in the lower step

The host calibrates in the step that it images with. The search nulls the output, so it trims the imbalance together with the receiver's own offset in the step in which it runs. The gain and output stages' offsets refer to the input through the transimpedance, which halves with STEP high, so the two steps have different input-referred offsets, and a trim made in one step leaves their difference as residual in the other. That difference spreads about 1 uA sigma at tt, which the specification's 2 uA covers at 2 sigma but not at 3 sigma.

## Testbench

`benches/calibration.tcl` with `step = 1` (`--at step=1`, or `at = {..., step = 1}` in a row) runs the search with STEP high, measures the residual, switches STEP low and measures it again, all in one transient. Without the setting, or with `step = 0`, the testbench writes the same decks as before and gives the same figures. A lower-step run has no fringe. `tests/benches.test` holds the transient decks at +60 and -60 uA, less the stress probes, to the ones recorded in `tests/cases/` from commit d6cb459, and `signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --samples 0 --schematic` wrote the same transient and small-signal decks and printed the same figures on d6cb459 and on 8409f64.

| Time | Event |
|---|---|
| 0.8 to 1.0 us | VDDL and STEP rise together (STEP passes an up shifter, which holds the core's STEP line low while VDDL is absent) |
| 1.45 us, 1.46 us | RST_N released, CAL rises |
| 11.0 to 11.5 us | residual_low window |
| 11.5 us | STEP falls in 1 ns |
| 12.0 to 12.5 us | residual_switched window |

The small-signal deck at the final code runs the AC response twice, with STEP low and then with STEP high (`alter vstep`), and each residual is the window's mean differential output over the DC transimpedance of its own step at 1 kHz. The testbench finds the node on the core's STEP port in the netlist, saves it, and fails the run unless that node stands within 10% of VCC from VCC in the first window and from VSS in the second. It also fails when CODE moves between the windows.

| Figure | Meaning |
|---|---|
| `residual_low_ua`, `residual_low_signed_ua` | input-referred DC imbalance after the search with STEP high, positive into IN |
| `residual_switched_ua`, `residual_switched_signed_ua` | the same after STEP has fallen, with the trim left unchanged |
| `final_code` | CODE in the first window |
| `zt_dc_dbohm`, `zt_low_dc_dbohm` | DC transimpedance at the final code with STEP low and high |
| `vce_max_v`, `lv_max_v`, `shifter_lv_max_v` | the stress figures of the locked rows, over the whole run |

After STEP falls the output settles with the reference filter and C_byp. At tt the mean over 11.9 to 12.0 us was 2.9721 mV and over 12.4 to 12.5 us 2.9800 mV, so the second window is settled to under 0.001 uA at the input. The first window has the same kind of tail as in the locked rows' runs, about 0.002 uA at the input with STEP high.

## Rows

Each figure has three rows in `signoff/neebal.toml`, because one row cannot hold an imbalance for some corners, another for the rest, and mismatch samples at once. All six rows read the same 13 runs.

| Rows | Imbalance | Where |
|---|---|---|
| residual_low, residual_switched | +60 uA | tt, ss_hot, ff_cold |
| residual_low_negative, residual_switched_negative | -60 uA | ss_cold, ff_hot |
| residual_low_mismatch, residual_switched_mismatch | +60 uA | 8 fixed-seed samples at tt |

## Results

The cells of commit 8409f64 shorted the STEP shifter's output to the STEP pin (see the note on the STEP shifter's output node), so every lower-step run on them failed the STEP line check. The figures below come from a copy of that commit whose `cells/neebal.spice` gives the shifter's output its own node, as the cells now do, on the schematics of every block, from these commands in the copy:

    signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --at step=1 --samples 0 --schematic -j 1
    signoff sim signoff/neebal.toml calibration --corner ss_hot,ff_cold --at imbalance_ua=60 --at step=1 --samples 0 --schematic -j 1
    signoff sim signoff/neebal.toml calibration --corner ss_cold,ff_hot --at imbalance_ua=-60 --at step=1 --samples 0 --schematic -j 1
    signoff sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --at step=1 --samples 8 --schematic -j 2

| Run | Final code | residual_low | residual_switched | ZT STEP low, high | Highest VCE | Highest thin-oxide voltage |
|---|---|---|---|---|---|---|
| tt, +60 uA | 122 | +0.506 uA | +0.507 uA | 75.39, 69.40 dBohm | 1.398 V | 0.895 V |
| ss_hot, +60 uA | 123 | -0.244 uA | -0.150 uA | 75.20, 69.29 dBohm | 1.349 V | 0.808 V |
| ff_cold, +60 uA | 122 | +0.287 uA | +0.279 uA | 75.15, 69.13 dBohm | 1.406 V | 0.969 V |
| ss_cold, -60 uA | 5 | -0.424 uA | -0.414 uA | 76.10, 70.12 dBohm | 1.422 V | 1.117 V |
| ff_hot, -60 uA | 5 | +0.097 uA | +0.095 uA | 74.35, 68.36 dBohm | 1.324 V | 1.073 V |
| tt, +60 uA, 8 samples | 120 to 124 | 0.088 to 0.835 uA | 0.191 to 1.521 uA | | 1.397 to 1.405 V | 0.890 to 0.902 V |

Every row is met on these runs. Over the 8 samples the signed residual_switched spreads 0.97 uA sigma (-1.46 to +1.52 uA), against 0.48 uA for residual_low, so the rule above stands: at 3 sigma a switched trim would leave about 2.9 uA, beyond the specification's 2 uA. No sample reached code 127, so these samples do not show a search at the end of the range (see the offset budget note).

The highest VCE (the output followers, xout.xq1a) and the highest thin-oxide voltage (the gain stage's tail, xmt2) are higher than in the locked rows' runs at the same points, 1.203 V and 0.660 V at tt and +60 uA on the same schematics, but within 1.5 V and 1.32 V. No row judges them in the lower step.

## Run time

One lower-step run at tt and +60 uA took 123.4 s of CPU time (122.2 s user and 1.2 s system for the whole `signoff sim` command, transient 117.8 s), against 136.9 s (135.6 s and 1.3 s, transient 136.8 s) for the locked rows' run at tt and +60 uA with its fringe, both on the schematics, one after the other on the same machine with other simulations running. The eight samples took 120 to 132 s of transient each. The 13 runs add about 27 CPU-minutes to CI, 13 times the 125 s of a run.
