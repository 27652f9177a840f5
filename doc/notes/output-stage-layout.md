# Output stage layout

`layout/output_stage.py` draws the output stage from the kit's PCells (npn13G2, rppd, nmosHV and ptap1) and writes `build/gds/output_stage.gds` under `make layout`. It takes its primitives from `layout/draw.py`, which the core's script shares, and draws every wire by its coordinates. The drawn stage is 90.5 by 74.5 um, and signoff gives an area of 6,748 um2 (output_stage.area_um2). `make layout-picture` renders `doc/output-stage-layout.png`.

## Floorplan

The eight followers stand in one row with abutting frames, so their pSD merges. They are ordered A, B, B, A, B, A, A, B, where A drives OUTP from INP and B drives OUTN from INN. Both sides have their centroid at the middle of the row and the same second moment about it, and the order mirrored about the middle is the same order with A and B exchanged, so every wire of one side can be the mirror image of the other side's. R_CC sits above the row on its centre line. Its lower end meets the collectors' Metal2 bus through a full-width Via1 array, and its upper end reaches the VCC bus on TopMetal1.

Each emitter gets a Metal2 pad of 4.8 by 4.2 um over the PCell's own emitter, with 90 Via2 to Metal3, and a Metal3 strip as wide as the pad runs down to its side's bus on Metal4 (EP above EN, each 4.5 um wide). Each base goes down on Metal1 to INP or INN on Metal2, which run just under the row.

Each bus is fed from the follower nearest the middle, A at the fourth position and B at the fifth. That follower's strip runs on past the buses, under the other side's bus, to the inner end of its back-termination resistor, where a 5 by 10 um plate joins Metal1 to Metal3. The two resistors stand below the buses on either side of the middle, each outward of its feed. Each one's outer end rises through the whole stack to TopMetal2 in a 4.8 by 10 um plate, and a 10 um TopMetal2 strap carries it to the landing that the pad would take (OUTP on the left, OUTN on the right).

The two sinks stand side by side in the same orientation below the back-termination, with the diode xmnd between them on the same gate line. Each sink's drains are joined on Metal3 over its channel, and Metal5 takes them out past the sink's outer end and up a 2.6 um riser at the stage's edge to the emitter bus. No wire therefore crosses the band of the back-termination, whatever the resistors' length. The sources are joined on a Metal2 bus above each degeneration resistor, whose lower end goes to the VSS bus on TopMetal1. xrsd hangs below xmnd between the two degeneration resistors. Five ptap1 ties reach VSS on Metal5: one at each end of the follower row, one under each sink's Metal5, and one between the two feeds, without which the diode lies more than 20 um from a tie (LU.b). The last one lands on xrsd's via stack to VSS, which lies on the same line.

| Port | Layer |
|---|---|
| OUTP, OUTN | TopMetal2 |
| VCC, VSS | TopMetal1 |
| INP, INN | Metal2 |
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

R_CC carries 10 mA in 20 um of width (0.5 mA/um), and would need 8.3 um at least. The degeneration resistors carry 5 mA in 10 um. The back-termination carries no DC into a balanced load, and its 10 um width still carries the 12 mA that a load centred to ground draws. The script checks every wire and via array it draws against its current and stops with an error when one falls short. The collector bus is 5 um of Metal2 for 10 mA, each emitter bus 4.5 um of Metal4 and each sink's riser 2.6 um of Metal5 for 5 mA, and each follower has 16 Via1 at its collector and 90 Via2 and 90 Via3 on its emitter's way for its 1.25 mA. The sinks' source and drain rails, 0.16 um of Metal1 in the PCell, are widened and each covered by Metal2 with a Via1 on every 0.48 um of its length, because a rail carries up to 0.5 mA, above the 0.36 mA that a narrow Metal1 line may carry.

## Wiring resistance

The stage is extracted with resistance, in its own configuration and in the receiver (see the note on the output stage's wiring resistance). `make wiring` extracts it and prints each side's resistance from the followers' emitter node to the back-termination and from the back-termination to the port's label. On commit 23d0b7c it gave:

| Side | Emitters to resistor (ohm) | Resistor to landing (ohm) | Total (ohm) |
|---|---|---|---|
| OUTP | 2.758 | 0.910 | 3.668 |
| OUTN | 2.767 | 0.910 | 3.676 |

The same printout of the earlier layout (commit 29e7c9c, extracted with resistance in a copy) gave 4.873 ohm for OUTP and 6.257 ohm for OUTN. There each bus was fed at its end of the row, and the extraction puts the current of all four emitters of a side at the emitter of that side's leftmost follower, which was the nearest one for OUTP and the farthest for OUTN. Feeding each bus from the middle makes that distance three pitches on both sides.

A count by hand from the sheet and via values of the kit's Magic technology (typical) and the drawn sizes places the 3.67 ohm as follows. The PCell's eight Via1 over the emitter take 1.13 ohm, and the rppd's 29 poly contacts 0.52 ohm at each end. The bus over three pitches takes about 0.4 ohm, the Metal3 strips and feed about 0.3 ohm, the Via2 and Via3 arrays about 0.3 ohm, and the stacks at both ends of the resistor and the TopMetal2 strap the rest.

## Output impedance

With 50 ohm back-termination resistors the schematic first gave 122 to 140 ohm of differential output impedance, because each side's follower adds 14 to 20 ohm of its own (the source resistance and base resistance over beta, and the emitter resistance of four devices at 1.25 mA). xrt1 and xrt2 were shortened from l = 1.5 um to 1.03 um (about 33 ohm at tt), which held the back_termination row on the capacitance-only extraction (87.1 to 113.0 ohm). Extracted with resistance, the same layout gave 110.1 ohm at tt and 122.4 ohm at ss_hot, above the row's 120 ohm.

On the redrawn stage, l = 0.95 um gave 89.0 to 114.1 ohm over the five corners, 6 ohm nearer the upper limit than the lower. The resistors are now l = 0.92 um (31 ohm at tt from the kit's model parameters, of which the kit's model drops 0.9 ohm when the extraction supplies the contacts), and `signoff sim signoff/output_stage.toml output_impedance --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2` on commit 23d0b7c, extracted with resistance, gave:

| Corner | Least (ohm) | Greatest (ohm) |
|---|---|---|
| tt | 97.8 | 100.7 |
| ss_hot | 109.7 | 112.4 |
| ss_cold | 106.1 | 109.0 |
| ff_cold | 87.6 | 90.7 |
| ff_hot | 90.7 | 93.6 |

The range from 87.6 to 112.4 ohm leaves 7.6 ohm to each limit. Shortening the resistors also raises the receiver's transimpedance a little, because the output stage delivers more of its voltage into the 100 ohm load.

The testbench `benches/output_stage/impedance.sp` drives the stage from two Thevenin sources built from rppd (200 ohm at VCC - 0.3 V, the gain stage's load and level at balance) and biases it through the bias block. It loads the outputs with 100 ohm differential and 150 fF a pad, injects an AC current differentially at the outputs, and takes the 100 ohm load back out of the measured impedance, so the pads count as part of the stage. The figure is the value from 10 MHz to 800 MHz farthest from 100 ohm.

## Verification

`signoff run signoff/output_stage.toml -j 2` on the final commit ends in SIGNOFF PASS: no DRC error in the kit's deck, an LVS match, and the back_termination row at the five corners on the resistive extraction.
