# DAC degeneration area

The first cut carried 100 mV of rsil degeneration on 1 uA units, eight instances for each of bits 3 to 6, four for bit 2 and two for bit 1. rsil is 7 ohm a square, so a 1 uA unit took 7.1 mm at 0.5 um, and the DAC added up to about 188 mm of rsil, more than the whole core's area.

Every sink shares the reference's base line, so every sink must carry the reference's current density and its 100 mV of degeneration. Only the number of instances a bit is free, and the rsil length of an instance is inversely proportional to its current. The bits were therefore given instances by their share of the error. Bits 3 to 0 reach the range ends only as a few tenths of a microamp and the search's last steps (codes 3 to 4, 71 to 72 and 123 to 124) only through their own errors, so each is one instance as large as its weight allows. The reference, which sets every sink, went the other way, to sixteen instances.

| Part | Instances | Current each | rsil each | rsil |
|---|---|---|---|---|
| reference | 16 | 4 uA | 1783 um | 28.5 mm |
| fixed-source copy | 8 | 8 uA | 891 um | 7.1 mm |
| bit 6 | 8 | 8 uA | 891 um | 7.1 mm |
| bit 5 | 4 | 8 uA | 891 um | 3.6 mm |
| bit 4 | 2 | 8 uA | 891 um | 1.8 mm |
| bit 3 | 1 | 8 uA | 891 um | 0.9 mm |
| bit 2 | 1 | 4 uA | 1783 um | 1.8 mm |
| bit 1 | 1 | 2 uA | 3570 um | 3.6 mm |
| bit 0 | 1 | 1 uA | 7140 um | 7.1 mm |
| half step | 1 | 0.5 uA | 16850 um | 16.9 mm |
| total | 43 | | | 78.4 mm |

At 0.5 um wide on an assumed 1 um pitch the rsil takes about 78,000 um2, and the 44 HBTs and about 40 small MOS devices add an estimated 2,500 um2, so the DAC needs about 81,000 um2 against 190,000 um2 before. This is an estimate from device sizes, not from a drawn layout, and it is still larger than the core.

The 30-sample run at tt (`make mismatch`, schematic) gave 0.89 uA sigma at code 0 and 1.18 uA at code 127 with the half step, against 0.90 and 1.17 uA for the first cut, and the step at code 71 to 72 went from about 0.08 uA sigma (estimated from the first cut's instance counts) to 0.20 uA. The half step and bit 0 now hold 31% of the rsil for 1.5 uA of current. Lowering their degeneration needs a second base line, which the DAC does not have yet.
