# DAC fixed-source copy in saturation

An operating-point run at ss_cold found the fixed-source copy (`xdac.xqfix0`, collector `cfix`) at 0.30 V VCE with its base-collector junction forward biased by 0.42 V. The NMOS cascode above the copy took its gate from a resistor divider from VCC over one diode, which set `cfix` near 0.4 V, below the copy's own base at VBE plus 100 mV. The divider could not be raised, because with EN low the copy carries no current and `cfix` then floated up to nearly the gate voltage, which had already brought the copy to 1.50 V VCE at ff_cold.

The cascode's gate now comes from a replica of the copy's base, one diode-connected npn13G2 with an rppd resistor above it, topped by a diode-connected NMOS at the cascode's current density, all fed from VCC through rppd. The copy's collector then sits about 0.1 V above its base at every corner. With EN low, two small NMOS devices ground the cascode's gate and `cfix`, so the copy sees no voltage when it is off.

A probe of the DAC and bias at each corner (schematic, DACN held at 0.5 V) gave these figures.

| Corner | VCE on | Base-collector bias on | VCE off | Code 0 current |
|---|---|---|---|---|
| tt | 0.74 V | -0.07 V | 0 V | 65.1 uA |
| ss_cold | 0.70 V | +0.02 V | 0 V | 64.6 uA |
| ss_hot | 0.59 V | 0.00 V | 0 V | 64.2 uA |
| ff_cold | 0.85 V | -0.14 V | 0 V | 65.9 uA |
| ff_hot | 0.75 V | -0.17 V | 0 V | 65.5 uA |

The device and node names are unchanged. The power-up transient with the new cascode line was not run.
