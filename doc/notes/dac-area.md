# DAC degeneration area

The reference, the fixed-source copy and bits 6 to 3 are built from one unit, an npn13G2 with Nx=8 over rsil 0.5 um wide and 1740 um long, which carries 8 uA with 188 mV across its resistor. These 39 units form the interleaved common-centroid array, with dummies at its edges. Bits 2 to 0 and the half step keep one device each at the unit's current density and emitter voltage, because they reach the range ends only as a few tenths of a microamp.

Every sink shares the reference's base line, so every device carries the same current density and the same emitter voltage. The rsil length of a device is then inversely proportional to its current, and the rsil of a part grows with the square of its number of devices. A higher emitter voltage cuts each unit's spread (the kit's 10% area spread gives about 1.9% at 100 mV, 1.6% at 125 mV and 1.2% at 188 mV) for less rsil than more units would take. With 100 mV on the same units, `dac_range` at tt with 30 samples gave a gain error of -0.66% mean and 0.76% sigma, which only just met 3% at 3 sigma. At 125 mV the gain error met 3% on the schematic (attempt 4) but reached -3.05% at 3 sigma once the DAC was drawn and its extracted devices drew other samples (attempt 5), so the emitter voltage went to 188 mV (attempt 6) and the sinks' base line rose by another 63 mV. The sinks' base-collector junctions at CODE 127 are then forward biased by 0.39 V at ss_hot, where DACN is lowest (0.46 V), and the current that this costs is inside every figure of `dac_range`.

| Part | Devices | Current each | rsil each | rsil |
|---|---|---|---|---|
| reference | 16 units | 8 uA | 1740 um | 27.8 mm |
| fixed-source copy | 8 units | 8 uA | 1740 um | 13.9 mm |
| bit 6 | 8 units | 8 uA | 1740 um | 13.9 mm |
| bit 5 | 4 units | 8 uA | 1740 um | 7.0 mm |
| bit 4 | 2 units | 8 uA | 1740 um | 3.5 mm |
| bit 3 | 1 unit | 8 uA | 1740 um | 1.7 mm |
| bit 2 | 1, Nx=4 | 4 uA | 3480 um | 3.5 mm |
| bit 1 | 1, Nx=2 | 2 uA | 6960 um | 7.0 mm |
| bit 0 | 1, Nx=1 | 1 uA | 13920 um | 13.9 mm |
| half step | 1, Nx=1 | 0.5 uA | 31800 um | 31.8 mm |
| total | 43 | | | 124.0 mm |

The reference carries IBD, twice bit 6's current, so its sixteen units add no current to the sinks and spread a quarter as much as one unit. The drawn DAC is 436 by 618 um (see the design note on the DAC layout), most of it rsil at a 1.2 um pitch. The half step and bit 0 hold 37% of the rsil for 1.5 uA of current, and lowering their degeneration needs a second base line, which the DAC does not have.

The spreads of the last `make mismatch` are in the design note on the offset budget.
