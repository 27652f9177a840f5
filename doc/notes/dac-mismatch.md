# DAC range under mismatch

A 20-sample mismatch run of the DAC block bench (`dac_range`, tt, schematic) gave a spread of 2.0 uA sigma at code 127 and 1.3 uA at code 64. At +60 uA of imbalance the search needs the DAC to sink about 124 uA against its 64 uA source, and 3 sigma of that spread used up the whole of the nominal 4.9 uA of margin.

Three sources dominated: the 60 mV of degeneration on each sink instance (2.9% of current per instance for the kit's 10% area spread), the small PMOS mirror of the fixed source (8 um by 2 um), and the bias block's small mirrors that set IBD, which scale every DAC current.

The degeneration was raised to 100 mV, the fixed-source mirror to 32 um by 4 um, and the bias block's mirrors to four times their area. The same run then gave 1.10 uA sigma at code 127 with the half step and 0.86 uA at code 64. The nominal end of range is -64.5 uA, so 3 sigma still leaves 0.9 uA for the receiver's own offset at +60 uA, which is not enough (see the pending list).
