.subckt gain_stage INP INN OUTP OUTN VCASC IBG VCC VSS

* input pair
* eight instances a side: the kit spreads each npn13G2 instance on its own
xq1a cn INP ep VSS npn13G2 Nx=1
xq1b cn INP ep VSS npn13G2 Nx=1
xq1c cn INP ep VSS npn13G2 Nx=1
xq1d cn INP ep VSS npn13G2 Nx=1
xq1e cn INP ep VSS npn13G2 Nx=1
xq1f cn INP ep VSS npn13G2 Nx=1
xq1g cn INP ep VSS npn13G2 Nx=1
xq1h cn INP ep VSS npn13G2 Nx=1
xq2a cp INN en VSS npn13G2 Nx=1
xq2b cp INN en VSS npn13G2 Nx=1
xq2c cp INN en VSS npn13G2 Nx=1
xq2d cp INN en VSS npn13G2 Nx=1
xq2e cp INN en VSS npn13G2 Nx=1
xq2f cp INN en VSS npn13G2 Nx=1
xq2g cp INN en VSS npn13G2 Nx=1
xq2h cp INN en VSS npn13G2 Nx=1
xre ep en VSS rppd w=4u l=1.3u

* split tails
xmt1 ep IBG VSS VSS sg13_lv_nmos w=150u l=0.5u ng=30 ad=27p as=30p pd=180u ps=190u
xmt2 en IBG VSS VSS sg13_lv_nmos w=150u l=0.5u ng=30 ad=27p as=30p pd=180u ps=190u
xmtd IBG IBG VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.8p as=2.3p pd=13u ps=15u

* cascodes and loads
xq3 OUTN VCASC cn VSS npn13G2 Nx=4
xq4 OUTP VCASC cp VSS npn13G2 Nx=4
xrl1 VCC OUTN VSS rppd w=6u l=5.13u
xrl2 VCC OUTP VSS rppd w=6u l=5.13u

* base-current return for INP
* a replica of one pair device feeds eight of its base currents back into INP, so R_ref carries no DC
xqr vcr vrb er VSS npn13G2 Nx=1
xrr VCC vcr VSS rppd w=1u l=10.8u
* the thin-oxide tail sits under a thick-oxide cascode whose gate is on INP, which the input stages
* hold from VCC alone, so its drain stays under 0.8 V while IBIAS is absent and er rises to 1.8 V
xmcr er INP tr VSS sg13_hv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xmtr tr IBG VSS VSS sg13_lv_nmos w=18.75u l=0.5u ng=3 ad=2.5p as=3.4p pd=16u ps=22u
xmpd vrb vrb VCC VCC sg13_hv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmpr INP vrb VCC VCC sg13_hv_pmos w=8u l=2u ng=8 ad=1.8p as=2.2p pd=12u ps=14u
.ends gain_stage
