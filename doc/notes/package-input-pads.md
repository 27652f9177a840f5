# Package testbench with the input pads on the die's VSS

The package testbench refers the two 150 fF pads at IN to the board's ground, like the photodiode pair. With both pads referred to node 0, the die's VSS, and everything else unchanged, `signoff sim signoff/neebal.toml package --corner ff_cold` on the tree of commit e7ab15d peaked 5.19 dB, against the 1 dB of the package's peaking row, with 75.07 dBohm at 10 MHz and 3148 MHz of bandwidth.

## Cause

The peak is not in the band. The response follows the AC testbench's up to 2.5 GHz and then rises again to 80.3 dBohm in a narrow resonance at 8.4 GHz, where the board's ground moves against node 0 by 55 dB(V/A) for the input current. The die and the board are joined only through the bond wires, and the pads' capacitance then closes a loop between them. With the decoupling the die's VCC and VSS are tied at high frequency, the wires of VCC and VSS act in parallel, and the resonance moves down from about 10 GHz and grows. Without the decoupling the same testbench peaked 1.32 dB near 10 GHz.

## What was tried

The bank's damping does not reach this resonance. With the rppd of each unit at 4 by 2 um (14.7 ohm for the bank) the peaking was 5.91 dB, and at 2 by 2.2 um (32 ohm) 5.29 dB, against 5.19 dB with the 7 ohm of the design.

## Status

Open. A lumped 1 nH wire and its pads are a weak model at 8 GHz, but the resonance lies in the range that the peaking row searches. The reference of the input pads must be settled with the package's real pad and lead capacitances, and the bank or the package damped for it if it holds.
