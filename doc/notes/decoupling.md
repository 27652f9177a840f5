# On-die decoupling

The receiver carries its own decoupling from VCC to VSS, `cells/decoupling.spice`, instanced once in `cells/neebal.spice`. Without it the signal current returns from the input stage through the VSS bond wire to the photodiodes' rails on the board, IN moves against those rails, and the pair's capacitance feeds the movement back, which raises the peaking near 2 GHz.

## Design

The bank is ten equal units. Each unit is a cap_cmim of 58 by 58 um with its top plate on VCC, in series with an rppd of 8.4 by 2 um to VSS.

| Part | Each | Bank, typical | Area |
|---|---|---|---|
| cap_cmim, 58 by 58 um | 5.05 pF | 50.5 pF | 33,640 um2 (0.0336 mm2) |
| rppd, 8.4 by 2 um | 70.2 ohm | 7.0 ohm | 168 um2 of body |

The kit's cap_cmim gives 1.5 fF/um2 at typical and 10% less at cap_bcs. A unit of 58 um stays under the kit's largest MIM of 5625 um2 (MIM.g) and near the 60 um units of C_byp in the core. The kit's rppd is 260 ohm a square with about 35 ohm um at each contact, so the 2 um length puts 88% of each resistor in its body, and the contacts' own spread and temperature coefficient hardly move it. The bank carries no DC current. Its wiring is not drawn yet and is not in the schematic, and its resistance will add to the 7 ohm.

## Damping

The VCC and VSS bond wires form a loop of 2 nH and 0.4 ohm with the bank. Undamped, 50 pF resonates with it at 500 MHz with a Q of about 16 (sqrt(2 nH / 50 pF) = 6.3 ohm against 0.4 ohm). A resistor near 6.3 ohm in series with the capacitance nearly completes a constant-resistance network with the wires, so the die sees a broad maximum of about 1.4 times 6.3 ohm at the crossover in place of a resonance. A resistor in each unit was chosen over an undamped part beside a damped part, because any undamped part resonates with the wires on its own and needs a larger damped part to hold it down.

The damping does not lower the peaking of the transimpedance, which an undamped bank meets as well. It holds the die's supply impedance down, which sets how much of a supply or neighbour's current reaches the die's rails. The row supply_impedance_package holds the highest supply impedance from 1 MHz to 2 GHz to 12 ohm, under twice sqrt(2 nH / 50 pF), so that no peak has a Q above about 2.

## Package testbench

`benches/package.sp` instances the whole receiver (`neebal`) with 1 nH in series with 0.2 ohm in each of VCC, VSS, VDDL, IN, OUTP and OUTN. Node 0 is the die's VSS, because the logic's bridges refer to it, and its wire joins node 0 to the board's ground.

| Part | Refers to |
|---|---|
| VCC, VDDL and the IBIAS reference | the board's ground |
| photodiode A, 5 ohm and 50 fF | the board's VCC |
| photodiode B, 5 ohm and 50 fF | the board's ground |
| two 150 fF pads at IN, with the pair on the board side of the IN wire | the board's ground |
| 100 ohm load and two 150 fF pads, on the board side of the output wires | the board's ground |
| logic inputs, each 100 ohm to a DC level | node 0 |

The logic inputs hold CODE at 64 with HALF and EN high, and CMPCLK and STEP low. The transimpedance is taken at the 100 ohm load on the board, from 1 kHz to 20 GHz as in the AC testbench. The supply impedance is the die's VCC over a 1 A AC current from the die's VSS into its VCC, from 1 MHz to 2 GHz, with the receiver biased. Its curve is written to `supply_impedance.dat` in the run folder and drawn by `make plot-supply-impedance` into `doc/supply-impedance.png`.

The specification models each photodiode with its 150 fF of pad, so the pads stand with the pair on the board. Moved to the die's side of the IN wire and referred to the die's VSS, they resonate with the wire near 8.4 GHz (see the note on the package's input pads).

The whole-receiver transients (`benches/bench.tcl`, used by the calibration, orders and model testbenches) carry the same references with the package's 0.2 ohm a pin but no inductance, because in the design review's two-channel copy the searches ended at the same codes with and without it, while it made each transient take about 1.5 times the CPU time. The ac rows carry it instead. No run of this receiver's transients with the inductance was made.

## Results

`signoff sim signoff/neebal.toml package --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2` on commit 96f12b5, with the core and DAC extracted with capacitance, the output stage extracted with resistance, and the bias, comparator, shifters and decoupling on their schematics:

| Corner | Transimpedance | Bandwidth | Peaking | Flatness | Supply impedance, maximum | at |
|---|---|---|---|---|---|---|
| tt | 75.26 dBohm | 2222 MHz | 0.13 dB | 0.13 dB | 8.19 ohm | 632 MHz |
| ss_hot | 75.13 dBohm | 1752 MHz | 0.10 dB | 0.10 dB | 7.85 ohm | 726 MHz |
| ss_cold | 75.99 dBohm | 1962 MHz | 0.11 dB | 0.11 dB | 7.87 ohm | 743 MHz |
| ff_cold | 75.01 dBohm | 2682 MHz | 0.41 dB | 0.15 dB | 8.82 ohm | 590 MHz |
| ff_hot | 74.19 dBohm | 2467 MHz | 0.15 dB | 0.14 dB | 8.85 ohm | 590 MHz |

The supply impedance is 0.40 ohm at 1 MHz and 0.42 ohm at 10 MHz (the wires' 0.4 ohm) and 1.37 ohm at 100 MHz at every corner. Every package row is met, with the most peaking at ff_cold, at 1.4 GHz.

Earlier runs at ff_cold alone, on commit e7ab15d with the pads on the die's side of the IN wire referred to the board, and on commit dc104c7 with the pads on the board, each with one change to the bank:

| Bank | Commit | Peaking | Supply impedance, maximum |
|---|---|---|---|
| as designed | e7ab15d | 0.28 dB | 8.84 ohm at 590 MHz |
| returned to VCC, so no decoupling | e7ab15d | 1.13 dB, at 2.1 GHz | 41.8 ohm at 2 GHz, still rising |
| each rppd replaced by a short | e7ab15d | 0.21 dB | 51.5 ohm at 514 MHz |
| returned to VDDL | e7ab15d | 0.88 dB | not recorded |
| as designed | dc104c7 | 0.42 dB | 8.84 ohm at 590 MHz |
| each capacitor returned straight to VSS past its rppd | dc104c7 | 0.33 dB | 51.5 ohm at 514 MHz |

The planted fault decoupling_damping_left_out is the last of these, caught by supply_impedance_package. A bank returned to VCC was caught by peaking_package by only 0.13 dB and a bank returned to VDDL not at all, so neither is planted.
