# Input capacitance on the die's side of the IN bond wire

The specification models each photodiode as 5 ohm in series with 50 fF plus 150 fF of pad, so the package testbench keeps both pads with the pair on the board side of the IN wire, referred to the board's ground. A first version of the testbench put the two pads on the die's side of the wire. With them referred to node 0, the die's VSS, and everything else unchanged, `signoff sim signoff/neebal.toml package --corner ff_cold` on commit e7ab15d peaked 5.19 dB, against the 1 dB of the package's peaking row, with 75.07 dBohm at 10 MHz and 3148 MHz of bandwidth.

## Cause

The peak is not in the band. The response follows the AC testbench's up to 2.5 GHz and then rises again to 80.3 dBohm in a narrow resonance at 8.4 GHz, where the 1 nH of the IN wire meets the 300 fF on the die's side and the board's ground moves against node 0. With the decoupling the die's VCC and VSS are tied at high frequency, the wires of VCC and VSS act in parallel, and the resonance moves down from about 10 GHz and grows. Without the decoupling the same testbench peaked 1.32 dB near 10 GHz. The bank's damping does not reach it: with the rppd of each unit at 4 by 2 um (14.7 ohm for the bank) the peaking was 5.91 dB, and at 2 by 2.2 um (32 ohm) 5.29 dB, against 5.19 dB with the 7 ohm of the design.

With the pads on the board, `signoff sim signoff/neebal.toml package --corner ff_cold,ss_hot` on a copy of commit e955463 peaked 0.45 dB at 1.4 GHz (ff_cold) and 0.10 dB (ss_hot).

## Status

Open as a finding, not a row. The receiver's own IN pad, which is not drawn, adds capacitance on the die's side of the wire, and a lumped 1 nH wire is a weak model at 8 GHz. The datasheet asks a chip that bonds the pair to keep the IN wire short and its pad small. A drawn pad and the package's real lead model would settle it.
