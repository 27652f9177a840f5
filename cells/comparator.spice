.subckt comparator INP INN CLK Q QB VCC VSS

* input isolation, about 4.9 kohm each
XR1 INP gate_p VSS rppd w=0.5u l=9.3u
XR2 INN gate_n VSS rppd w=0.5u l=9.3u

* input pair and clocked tail
* 640 um2 a side holds the pair's offset near 0.4 mV sigma
XM1 drain_p gate_p tail VSS sg13_hv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
XM2 drain_n gate_n tail VSS sg13_hv_nmos w=80u l=8u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
* a weak tail keeps the pair in weak inversion, so the integration gain hides the latch offsets
XM3 tail CLK VSS VSS sg13_hv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* regenerative latch
XM4 latch_m latch_p drain_p VSS sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM5 latch_p latch_m drain_n VSS sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6 latch_m latch_p VCC VCC sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM7 latch_p latch_m VCC VCC sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* precharge while CLK is low
* the tail is pulled up too, so no node of the pair floats while idle
XM8 latch_m CLK VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM9 latch_p CLK VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM10 drain_p CLK VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM11 drain_n CLK VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM12 tail CLK VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch buffers
* inverters rather than gates on the latch nodes keep both loads equal whatever the stored state
XM13 set latch_m VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM14 set latch_m VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM15 clear latch_p VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM16 clear latch_p VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* nor set-reset latch
XM17 state clear VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM18 state state_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM19 stack clear VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM20 state state_b stack VCC sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM21 state_b set VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM22 state_b state VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM23 stack_b set VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM24 state_b state stack_b VCC sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output buffers
XM25 Q state_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM26 Q state_b VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM27 QB state VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM28 QB state VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends
