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

The damping does not lower the peaking of the transimpedance, which an undamped bank meets as well. It holds the die's supply impedance down, which sets how much of a supply or neighbour's current reaches the die's rails. No row judges the supply impedance yet; the package testbench prints it.

## Package testbench

`benches/package.sp` instances the whole receiver (`neebal`) with 1 nH in series with 0.2 ohm in each of VCC, VSS, VDDL, IN, OUTP and OUTN. Node 0 is the die's VSS, because the logic's bridges refer to it, and its wire joins node 0 to the board's ground.

| Part | Refers to |
|---|---|
| VCC, VDDL and the IBIAS reference | the board's ground |
| photodiode A, 5 ohm and 50 fF | the board's VCC |
| photodiode B, 5 ohm and 50 fF | the board's ground |
| two 150 fF pads at IN, on the die side of the IN wire | the board's ground |
| 100 ohm load and two 150 fF pads, on the board side of the output wires | the board's ground |
| logic inputs, each 100 ohm to a DC level | node 0 |

The logic inputs hold CODE at 64 with HALF and EN high, and CMPCLK and STEP low. The transimpedance is taken at the die's output pins, from 1 kHz to 20 GHz as in the AC testbench. The supply impedance is the die's VCC over a 1 A AC current from the die's VSS into its VCC, from 1 MHz to 2 GHz, with the receiver biased. Its curve is written to `supply_impedance.dat` in the run folder and drawn by `make plot-supply-impedance` into `doc/supply-impedance.png`.

The pads at IN are referred to the board. Referred to the die's VSS instead, the testbench shows a resonance of the die against the board near 8.4 GHz (see the note on the package's input pads).

## Results

`signoff sim signoff/neebal.toml package --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out /tmp/package/pkg` on commit e7ab15d, with the core, DAC and output stage extracted (capacitance only) and the bias, comparator, shifters and decoupling on their schematics:

| Corner | Transimpedance | Bandwidth | Peaking | Flatness | Supply impedance, maximum | at |
|---|---|---|---|---|---|---|
| tt | 75.30 dBohm | 2236 MHz | 0.13 dB | 0.13 dB | 8.19 ohm | 632 MHz |
| ss_hot | 75.15 dBohm | 1757 MHz | 0.10 dB | 0.10 dB | 7.85 ohm | 726 MHz |
| ss_cold | 76.00 dBohm | 1972 MHz | 0.11 dB | 0.11 dB | 7.87 ohm | 743 MHz |
| ff_cold | 75.07 dBohm | 2707 MHz | 0.28 dB | 0.15 dB | 8.84 ohm | 590 MHz |
| ff_hot | 74.25 dBohm | 2484 MHz | 0.15 dB | 0.15 dB | 8.84 ohm | 590 MHz |

The supply impedance is 0.40 ohm at 1 MHz and 0.42 ohm at 10 MHz (the wires' 0.4 ohm) and 1.37 ohm at 100 MHz at every corner. Every row of the package is met, with the most peaking at ff_cold.

The same command at ff_cold alone, on the same tree with one change each, gave:

| Bank | Peaking | Bandwidth | Supply impedance, maximum |
|---|---|---|---|
| as designed | 0.28 dB | 2707 MHz | 8.84 ohm at 590 MHz |
| returned to VCC, so no decoupling (the planted fault) | 1.13 dB, at 2.1 GHz | 2945 MHz | 41.8 ohm at 2 GHz, still rising |
| each rppd replaced by a short | 0.21 dB | 2695 MHz | 51.5 ohm at 514 MHz |
| returned to VDDL | 0.88 dB | 3165 MHz | not recorded |

Returning the bank to VDDL was tried as a planted fault and is not caught by the rows. The undamped bank is not caught either, which is why the fault returns the bank to VCC.
