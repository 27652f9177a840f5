# DAC gain set by a drain voltage

IBD stood 2% above its 64 uA because the bias block's xmp3 worked with its drain at the DAC reference, near 0.8 V, and its diode xmp0 at one VSG, and every DAC current scales with IBD. The DAC's gain was therefore an accident of channel-length modulation, and it moved with the corners (IBD 64.6 to 65.4 uA). Without that excess the mean margin at +60 uA fell to about 2.7 uA.

IBD now has its own mirror. xmn2 copies IBIAS into a PMOS diode xmp4 of sixteen fingers, and xmp3 has 21 of the same fingers. Both sit under PMOS cascodes whose gates are the drop of xrsb below the mirror's gate, so xmp4 and xmp3 work at the same drain voltage (within 1 mV) whatever IBD's level. xmn0, xmn1 and xmn2 carry 0.25 V of rppd under their sources and xmp4 and xmp3 0.15 V, which cut the spread that reaches IBD to 0.12% and 0.15%. The step is 21/16 of 100 uA over 128 units, 1.0254 uA, by design.

The first version of the cascoded mirror left xmn2 only 0.26 V of VDS at ss_cold, because the cascode line dropped 0.35 V and the PMOS degeneration 0.2 V, and IBD fell 3.5% short at ss_cold and 5.7% at ss_hot. The PMOS devices were widened to 256 and 336 um at 2 um, with 0.15 V of degeneration and 0.2 V across xrsb, which leaves xmn2 0.69 V at ss_cold. IBD is now 130.8 to 131.4 uA against its 131.25 uA at the five corners (receiver at CODE 64, core on its schematic).

IBG and IBO keep their mirrors (xmp0 to xmp2). The degeneration of xmn1 takes some of their own drain-voltage excess away, and they now lie 0.2% to 0.5% below their earlier values, between 98.1 and 100.5 uA over the corners.
