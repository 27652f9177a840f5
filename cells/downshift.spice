.subckt downshift A Y VDDL VSS

* input inverter on VDDL
* thick oxide, because A swings to VCC, and the PMOS is held off by A above VDDL
XM1 mid A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM2 mid A VDDL VDDL sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output inverter
XM3 Y mid VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM4 Y mid VDDL VDDL sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
