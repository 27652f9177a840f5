# DAC fixed-source cascode in triode

An operating point at ss_cold found the fixed source's NMOS cascode (`xdac.xmcas`) with 0.096 V of VDS, and 0.395 V at ff_hot. The PMOS diode `xmpd`, 32 um by 4 um at 65 uA, took 1.48 V of VSG, so its drain sat barely above the copy's collector, the copy's VCE followed VCC, and its base-collector junction came to +0.02 V.

`xmpd` and `xmpo` are now 96 um by 2 um in twelve fingers, each over 1.5 kohm of rppd (about 0.1 V), and the pair takes 1.19 V at ss_cold. With its degeneration the mirror spreads 0.15 uA at code 0 (tt, 30 samples), against 0.10 uA for the narrower mirror. `operating_point` prints the cascode's VDS as `vds_dac_cascode_v`.

| Corner | Cascode VDS | Copy VCE | Copy base-collector bias |
|---|---|---|---|
| tt | 0.53 V | 0.74 V | -0.07 V |
| ss_cold | 0.35 V | 0.71 V | +0.02 V |
| ss_hot | 0.48 V | 0.59 V | 0.00 V |
| ff_cold | 0.62 V | 0.86 V | -0.15 V |
| ff_hot | 0.74 V | 0.76 V | -0.18 V |

These come from `signoff sim signoff/neebal.toml operating_point --schematic` at the five corners.
