.subckt upshift A Y VDDL VCC VSS

* complement of A on VDDL
XM1 a_b A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM2 a_b A VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pull-downs
* wide and short, because at ss and 1.08 V their gates have little overdrive against the loads
XM3 out_b A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 out a_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* cross-coupled loads
XM5 out_b out VCC VCC sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM6 out out_b VCC VCC sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* clamp while VDDL is absent
* with VDDL low the long load pulls absent up and XM9 forces out low, so Y is low whatever the latch held
* the load draws about 0.2 uA from VCC while VDDL is present
XM7 absent VDDL VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM8 absent VDDL VCC VCC sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM9 out absent VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output driver
XM10 Y out_b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM11 Y out_b VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends
