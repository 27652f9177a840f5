# DAC layout

`layout/dac.py` draws the DAC from the kit's npn13G2, rppd and sg13_hv PCells and writes `build/gds/dac.gds`. It imports the drawing helpers and the channel routing of `layout/draw.py`, which the core's script uses too.

## Floorplan

| Row, top to bottom | Contents |
|---|---|
| switches | the enable inverter and IBD's pull-down, each bit's inverter, base switch and base pull-down, with a substrate tie at the left end and after bits 5, 3 and 0, the fixed source's cascode with its replica and resistors, and every PMOS (the enable and bit inverters' PMOS and the fixed source's 96 um mirror) in one NWell with four ties |
| unit array, two rows | 42 units of npn13G2 Nx=8 over 1740 um of rsil each: 16 of the reference, 8 of the fixed-source copy, 8 of bit 6, 4 of bit 5, 2 of bit 4 and 1 of bit 3, with a dummy unit at each end of each row and one in the middle of the second |
| low bits | bits 2, 1 and 0 and the half step, each one npn13G2 over its own rsil |

Every unit stands in the same orientation. The second array row is the first turned about the array's centre, so the centroid of every group is the centre of the array, and bit 3, the only group of one, faces a dummy. Each row has one Metal4 channel above it for the collectors and bases and one below it for the resistors' ground ends, and Metal5 risers join a net's tracks in different channels. Every port is labelled on its Metal4 track.

The drawn DAC is 436 by 618 um (0.27 mm2), most of it rsil. Its area in a signoff run is the figure dac.area_um2.

Every part of the N+Activ outside NWell, the NMOS diffusions of the switch row, lies within 20 um of a substrate tie (ptap1), as the kit's LU.b asks. `check_ties` in `layout/draw.py` measures every part and the script writes no GDS when one is farther, since the kit's deck, which signoff runs, flags an N+Activ shape only when no tie lies within 20 um of any of it.

## rsil drawn as one serpentine

The kit's rsil PCell has no bends. It folds a resistor only into separate segments joined on Metal1, and Magic extracts each segment as a resistor of its own with its body as a separate net that only capacitors reach. The first layout used those segments (15 for each unit, 908 resistors in all). Its extracted netlist held 7,239 capacitors and 912 floating body nets, which signoff ties to ground through 1e15 ohm. The steps testbench then stalled in gmin stepping at its first operating point and had not finished after 30 minutes at any corner, and the calibration testbench's small-signal deck was still running after 8 minutes, where it had taken seconds, and was stopped.

Each rsil is therefore one serpentine, drawn by the script with the PCell's own layers (PolyRes, RES and HeatRes over the body, EXTBlock 0.18 um around it) and the PCell's heads (poly, one contact and Metal1 at each end). The legs are 0.5 um wide at a 1.2 um pitch, and every count of legs is odd, so the first head is at the top of the first leg and the last at the bottom of the last. Magic measures a serpentine as its legs plus each bend's run of one pitch and one width, so the script sets the leg length from the schematic's l, and the extracted lengths agree with the schematic within 0.01%. With the 1160 um units of the first sizing, the extracted DAC held 1,015 capacitors and 52 floating nets, the steps testbench took 55 s a corner, and a whole calibration run at +60 uA and tt took 143 s. The 1740 um units of the final sizing keep the same number of legs, so the netlist has the same size.

## The cascode line's bent rppd

`xrcas`, the 176 um rppd that feeds the cascode's gate line, is the one resistor drawn by the kit's PCell with bends: five legs of 34.255 um (b=4). The schematic first gave it l=180u, 2% more than the 176.35 um that the kit's model makes of the drawn l and b, and LVS matched both. Simulations of the extraction used the drawn resistor, those of the schematic the longer one. The schematic now gives the PCell's own l=34.255u with b=4, which the kit's model takes as 176.35 um. With the schematic of commit 700c60c, `signoff run signoff/dac.toml -j 2` ended in SIGNOFF PASS with LVS matched and a worst step error of 0.0258 uA (ff_hot, extracted DAC). `signoff sim signoff/neebal.toml dac_range --corner tt` on the extracted DAC printed the same figures before and after, to the last digit, since the extraction did not change. On the schematic (`--schematic`, tt) the change moved the fixed copy's base-collector bias from -0.011 to -0.015 V and its cascode's VDS from 0.531 to 0.527 V, the values of the extraction, and moved no figure of `dac_range` by more than 0.0002 uA.

## Runs

`signoff extract signoff/dac.toml dac` matches the layout to `cells/dac.spice`, and `signoff run signoff/dac.toml --only drc` finds no violation. With the 1160 um units, `signoff sim signoff/dac.toml dac_steps --corner tt` on the extracted DAC gave a worst step error of 0.023 uA (code 1) and a mean step of 1.0203 uA. The full sign-off of the DAC's configuration, on the final sizing, is in the README's run. With the tie after bit 5, `signoff run signoff/dac.toml --only drc,lvs` found no DRC violation and matched LVS, and `signoff sim signoff/neebal.toml dac_range --corner tt` printed the same figures, to the last digit, as on the layout without that tie.

## Faults met while drawing

| Failure | Cause | Fix |
|---|---|---|
| LU.b, found outside signoff, at (21.91, 0): bit 5's base switch had parts farther than 20 um from a substrate tie | The ties of the switch row stood at its left end and after bits 3 and 0, 41.7 um apart around bits 6 to 3, and the kit's deck in signoff checks whole shapes, not each part | A ptap1 after bit 5 too; `check_ties` now measures every part at each `make layout` |
