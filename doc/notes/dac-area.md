# DAC degeneration area

The reference, the fixed-source copy and bits 6 to 3 are built from one unit, an npn13G2 with Nx=8 over rsil 0.5 um wide and 1160 um long, which carries 8 uA with 125 mV across its resistor. These 39 units form the interleaved common-centroid array, with dummies at its edges. Bits 2 to 0 and the half step keep one device each at the unit's current density and emitter voltage, because they reach the range ends only as a few tenths of a microamp.

Every sink shares the reference's base line, so every device carries the same current density and the same emitter voltage. The rsil length of a device is then inversely proportional to its current, and the rsil of a part grows with the square of its number of devices. A higher emitter voltage cuts each unit's spread (the kit's 10% area spread gives about 1.9% at 100 mV and 1.6% at 125 mV) for less rsil than more units would take. With 100 mV on the same units, `dac_range` at tt with 30 samples gave a gain error of -0.66% mean and 0.76% sigma, which only just met 3% at 3 sigma, so the emitter voltage went to 125 mV and the sinks' base line rose by 25 mV.

| Part | Devices | Current each | rsil each | rsil |
|---|---|---|---|---|
| reference | 16 units | 8 uA | 1160 um | 18.6 mm |
| fixed-source copy | 8 units | 8 uA | 1160 um | 9.3 mm |
| bit 6 | 8 units | 8 uA | 1160 um | 9.3 mm |
| bit 5 | 4 units | 8 uA | 1160 um | 4.6 mm |
| bit 4 | 2 units | 8 uA | 1160 um | 2.3 mm |
| bit 3 | 1 unit | 8 uA | 1160 um | 1.2 mm |
| bit 2 | 1, Nx=4 | 4 uA | 2320 um | 2.3 mm |
| bit 1 | 1, Nx=2 | 2 uA | 4640 um | 4.6 mm |
| bit 0 | 1, Nx=1 | 1 uA | 9280 um | 9.3 mm |
| half step | 1, Nx=1 | 0.5 uA | 21200 um | 21.2 mm |
| total | 43 | | | 82.7 mm |

The reference carries IBD, twice bit 6's current, so its sixteen units add no current to the sinks and spread a quarter as much as one unit. At 0.5 um wide on an assumed 1 um pitch the rsil takes about 83,000 um2, and the 44 HBTs and about 40 small MOS devices add an estimated 2,500 um2. This is an estimate from device sizes, not from a drawn layout. The half step and bit 0 hold 37% of the rsil for 1.5 uA of current, and lowering their degeneration needs a second base line, which the DAC does not have.

The last `make mismatch` (tt, 30 samples, DAC on its schematic) gave 0.50 uA sigma at code 0 and 0.72 uA at code 127 with the half step, against 0.79 and 1.01 uA for the sizing before, and the step at code 71 to 72 spreads 0.17 uA.
