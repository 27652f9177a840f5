# Output stage layout

`layout/output_stage.py` draws the output stage from the kit's PCells (npn13G2, rppd, nmosHV and ptap1) and writes `build/gds/output_stage.gds` under `make layout`. It takes its primitives from `layout/draw.py`, which the core's script shares, and draws every wire by its coordinates. The drawn stage is 94.7 by 62.0 um, and signoff gives an area of 5,874 um2 (output_stage.area_um2). `make layout-picture` renders `doc/output-stage-layout.png`.

## Floorplan

The eight followers stand in one row with abutting frames, so their pSD merges. They are ordered A, B, B, A, A, B, B, A, where A drives OUTP from INP and B drives OUTN from INN, so both sides have the same centroid. R_CC sits above the row on its centre line. Its lower end meets the collectors' Metal2 bus through a full-width Via1 array, and its upper end reaches the VCC bus on TopMetal1.

Below the row, each emitter goes down on Metal3 to its side's bus on Metal4 (ep above en). Each base goes down on Metal2, under the emitter buses, to INP or INN on Metal3. The back-termination resistors stand at the two ends of the row, level with the emitter buses. Each one's inner end is on its emitter bus, and its outer end rises through the whole stack to a TopMetal2 landing that the pad would take (OUTP on the left, OUTN on the right).

The two sinks stand side by side in the same orientation under the input buses, with the diode xmnd between them on the same gate line. Each sink's drains are joined on Metal3 over its channel and rise on Metal5 to the emitter bus. Its sources are joined on a Metal2 bus above its degeneration resistor, whose lower end goes to the VSS bus on TopMetal1. xrsd hangs below xmnd between the two degeneration resistors. Four ptap1 ties, one at each end of the follower row and one beside each sink, reach VSS on Metal5.

| Port | Layer |
|---|---|
| OUTP, OUTN | TopMetal2 |
| VCC, VSS | TopMetal1 |
| INP, INN | Metal3 |
| IBO | Metal1 (gate line of the sinks) |

## Current density

The limits are from the SG13G2 Process Specification, sections 2.8 (Rppd) and 2.15 (Maximum Current Densities), for 11 years at 105 C.

| Material | Limit |
|---|---|
| rppd | 1.2 mA per um of width |
| Metal1 | 1 mA/um |
| Metal2 to Metal5 | 2 mA/um |
| TopMetal1 | 15 mA/um |
| Via1 to Via4 | 0.4 mA a cut |
| TopVia1 | 1.4 mA a cut |

R_CC carries 10 mA in 20 um of width (0.5 mA/um), and would need 8.3 um at least. The degeneration resistors carry 5 mA in 10 um. The back-termination carries no DC into a balanced load, and its 10 um width still carries the 12 mA that a load centred to ground draws. The script checks every wire and via array it draws against its current and stops with an error when one falls short. The collector bus is 5 um of Metal2 for 10 mA, each emitter bus 3 um of Metal4 for 5 mA, and each follower has 16 Via1 at its collector and 12 Via2 at its emitter for its 1.25 mA. The sinks' source and drain rails, 0.16 um of Metal1 in the PCell, are widened and each covered by Metal2 with a Via1 on every 0.48 um of its length, because a rail carries up to 0.5 mA, above the 0.36 mA that a narrow Metal1 line may carry.

## Output impedance 25 ohm high

With 50 ohm back-termination resistors the schematic gave 122 to 140 ohm of differential output impedance (`signoff sim signoff/output_stage.toml output_impedance`, five corners), against the 80 to 120 ohm of the back_termination row. Each side's follower adds 14 to 20 ohm of its own (the source resistance and base resistance over beta, and the emitter resistance of four devices at 1.25 mA), which the first sizing left out. xrt1 and xrt2 were shortened from l = 1.5 um to 1.03 um (about 33 ohm at tt), so each side's resistor and follower together make 50 ohm. This also raises the receiver's transimpedance by about 1 dB, because the output stage delivers more of its voltage into the 100 ohm load.

## Verification

`signoff run signoff/output_stage.toml -j 2` ends in SIGNOFF PASS: no DRC error in the kit's deck, an LVS match, and the back_termination row at the five corners on the extracted stage.

| Corner | Output impedance (ohm) |
|---|---|
| tt | 97.8 |
| ss_hot | 113.0 |
| ss_cold | 109.7 |
| ff_cold | 87.1 |
| ff_hot | 90.1 |

The testbench `benches/output_stage/impedance.sp` drives the stage from two Thevenin sources built from rppd (200 ohm at VCC - 0.3 V, the gain stage's load and level at balance) and biases it through the bias block. It loads the outputs with 100 ohm differential and 150 fF a pad, injects an AC current differentially at the outputs, and takes the 100 ohm load back out of the measured impedance, so the pads count as part of the stage. The figure is the value from 10 MHz to 800 MHz farthest from 100 ohm.
