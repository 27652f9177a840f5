# DAC fixed-source cascode in triode

An operating point at ss_cold found the fixed source's NMOS cascode (`xdac.xmcas`) with 0.096 V of VDS, and 0.395 V at ff_hot. The PMOS diode `xmpd`, 32 um by 4 um at 65 uA, took 1.48 V of VSG, so its drain sat barely above the copy's collector, the copy's VCE followed VCC, and its base-collector junction came to +0.02 V.

`xmpd` and `xmpo` are now 96 um by 2 um in twelve fingers, each over 1.5 kohm of rppd (about 0.1 V), and the pair takes 1.19 V at ss_cold. With its degeneration the mirror spreads 0.15 uA at code 0 (tt, 30 samples), against 0.10 uA for the narrower mirror. `operating_point` prints the cascode's VDS as `vds_dac_cascode_v`.

| Corner | Cascode VDS | Copy base-collector bias |
|---|---|---|
| tt | 0.527 V | -0.015 V |
| ss_hot | 0.473 V | +0.084 V |
| ss_cold | 0.344 V | +0.078 V |
| ff_cold | 0.614 V | -0.105 V |
| ff_hot | 0.740 V | -0.120 V |

These are for the units of 188 mV, from `signoff sim signoff/neebal.toml dac_dacn` at the five corners on commit 871e245, with the DAC extracted and the bias block on its schematic. The cascode keeps its least VDS, 0.344 V, at ss_cold.
