.subckt output_stage INP INN OUTP OUTN IBO VCC VSS

* emitter followers
* four instances a side, because the followers' own spread reaches the input as offset
xq1a vcf INP ep VSS npn13G2 Nx=1
xq1b vcf INP ep VSS npn13G2 Nx=1
xq1c vcf INP ep VSS npn13G2 Nx=1
xq1d vcf INP ep VSS npn13G2 Nx=1
xq2a vcf INN en VSS npn13G2 Nx=1
xq2b vcf INN en VSS npn13G2 Nx=1
xq2c vcf INN en VSS npn13G2 Nx=1
xq2d vcf INN en VSS npn13G2 Nx=1
* shared collector resistor carries a constant 10 mA, so the followers' VCE stays low when the gain stage is fully steered
xrcc VCC vcf VSS rppd w=20u l=2.04u

* pull-down sinks
* thick-oxide MOS rather than npn13G2, so that no HBT sees the full supply while IBIAS is absent
xmn1 ep IBO sp VSS sg13_hv_nmos w=100u l=0.5u ng=20 ad=18p as=20p pd=120u ps=130u
xmn2 en IBO sn VSS sg13_hv_nmos w=100u l=0.5u ng=20 ad=18p as=20p pd=120u ps=130u
xrs1 sp VSS VSS rppd w=10u l=2.8u
xrs2 sn VSS VSS rppd w=10u l=2.8u
xmnd IBO IBO sd VSS sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u
* 50 times the sinks' degeneration
xrsd sd VSS VSS rppd w=1u l=15.1u

* back-termination
* 31 ohm, because the followers' own 17 ohm and the 2.7 ohm of metal and vias from the emitters to the pad
* complete each side's 50 ohm
xrt1 ep OUTP VSS rppd w=10u l=0.92u
xrt2 en OUTN VSS rppd w=10u l=0.92u

.ends output_stage
