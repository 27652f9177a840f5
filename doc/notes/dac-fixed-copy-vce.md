# DAC fixed-source copy in saturation

An operating-point run at ss_cold found the fixed-source copy (`xdac.xqfix0`, collector `cfix`) at 0.30 V VCE with its base-collector junction forward biased by 0.42 V. The NMOS cascode above the copy took its gate from a resistor divider from VCC over one diode, which set `cfix` near 0.4 V, below the copy's own base at VBE plus 100 mV. The divider could not be raised, because with EN low the copy carries no current and `cfix` then floated up to nearly the gate voltage, which had already brought the copy to 1.50 V VCE at ff_cold.

The cascode's gate now comes from a replica of the copy's base, one diode-connected npn13G2 with an rppd resistor above it, topped by a diode-connected NMOS at the cascode's current density, all fed from VCC through rppd. The copy's collector then sits within about 0.12 V of its base at every corner. With EN low, two small NMOS devices ground the cascode's gate and `cfix`, so the copy sees no voltage when it is off.

The figures below are for the units of 188 mV, from `signoff sim signoff/neebal.toml dac_dacn` at the five corners on commit 871e245, with the DAC extracted from its layout and the bias block on its schematic, at CODE 127 with the half step and DACN at 0.46 V. The fixed copy does not see DACN, so the same figures hold at every code. The copy's emitters have no names in the extracted DAC, so its base-collector bias stands for its VCE, and the current at CODE 0 is `code0_ua` of `dac_range` (commit 29e7c9c, same netlists, DACN through R_inj).

| Corner | Collector on | Base-collector bias on | Collector off | Code 0 current |
|---|---|---|---|---|
| tt | 0.872 V | -0.015 V | 0 V | 65.5 uA |
| ss_hot | 0.764 V | +0.084 V | 0 V | 65.1 uA |
| ss_cold | 0.839 V | +0.078 V | 0 V | 65.2 uA |
| ff_cold | 0.963 V | -0.105 V | 0 V | 65.7 uA |
| ff_hot | 0.890 V | -0.120 V | 0 V | 65.7 uA |

At the slow corners the copy's junction is forward biased by up to 0.084 V, far from saturation for an npn13G2.
