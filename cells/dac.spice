.subckt dac B6 B5 B4 B3 B2 B1 B0 HALF EN DACN IBD VCC VSS

* enable
xmeni enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmepi enb EN VCC VCC sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmoff IBD enb VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.7u ps=4.7u

* reference
* the reference, the fixed copy and bits 6 to 3 share one unit, npn13G2 Nx=8 on 1740 um of rsil (188 mV at 8 uA);
* sixteen units carry IBD, twice bit 6's current, so the reference spreads a quarter as much as one unit
xqref0 IBD IBD eref0 VSS npn13G2 Nx=8
xrref0 eref0 VSS VSS rsil w=0.5u l=1740u
xqref1 IBD IBD eref1 VSS npn13G2 Nx=8
xrref1 eref1 VSS VSS rsil w=0.5u l=1740u
xqref2 IBD IBD eref2 VSS npn13G2 Nx=8
xrref2 eref2 VSS VSS rsil w=0.5u l=1740u
xqref3 IBD IBD eref3 VSS npn13G2 Nx=8
xrref3 eref3 VSS VSS rsil w=0.5u l=1740u
xqref4 IBD IBD eref4 VSS npn13G2 Nx=8
xrref4 eref4 VSS VSS rsil w=0.5u l=1740u
xqref5 IBD IBD eref5 VSS npn13G2 Nx=8
xrref5 eref5 VSS VSS rsil w=0.5u l=1740u
xqref6 IBD IBD eref6 VSS npn13G2 Nx=8
xrref6 eref6 VSS VSS rsil w=0.5u l=1740u
xqref7 IBD IBD eref7 VSS npn13G2 Nx=8
xrref7 eref7 VSS VSS rsil w=0.5u l=1740u
xqref8 IBD IBD eref8 VSS npn13G2 Nx=8
xrref8 eref8 VSS VSS rsil w=0.5u l=1740u
xqref9 IBD IBD eref9 VSS npn13G2 Nx=8
xrref9 eref9 VSS VSS rsil w=0.5u l=1740u
xqref10 IBD IBD eref10 VSS npn13G2 Nx=8
xrref10 eref10 VSS VSS rsil w=0.5u l=1740u
xqref11 IBD IBD eref11 VSS npn13G2 Nx=8
xrref11 eref11 VSS VSS rsil w=0.5u l=1740u
xqref12 IBD IBD eref12 VSS npn13G2 Nx=8
xrref12 eref12 VSS VSS rsil w=0.5u l=1740u
xqref13 IBD IBD eref13 VSS npn13G2 Nx=8
xrref13 eref13 VSS VSS rsil w=0.5u l=1740u
xqref14 IBD IBD eref14 VSS npn13G2 Nx=8
xrref14 eref14 VSS VSS rsil w=0.5u l=1740u
xqref15 IBD IBD eref15 VSS npn13G2 Nx=8
xrref15 eref15 VSS VSS rsil w=0.5u l=1740u

* fixed source, 64 steps
* an npn copy of the reference, so a common gain error cancels at mid-scale
xqfix0 cfix IBD efix0 VSS npn13G2 Nx=8
xrfix0 efix0 VSS VSS rsil w=0.5u l=1740u
xqfix1 cfix IBD efix1 VSS npn13G2 Nx=8
xrfix1 efix1 VSS VSS rsil w=0.5u l=1740u
xqfix2 cfix IBD efix2 VSS npn13G2 Nx=8
xrfix2 efix2 VSS VSS rsil w=0.5u l=1740u
xqfix3 cfix IBD efix3 VSS npn13G2 Nx=8
xrfix3 efix3 VSS VSS rsil w=0.5u l=1740u
xqfix4 cfix IBD efix4 VSS npn13G2 Nx=8
xrfix4 efix4 VSS VSS rsil w=0.5u l=1740u
xqfix5 cfix IBD efix5 VSS npn13G2 Nx=8
xrfix5 efix5 VSS VSS rsil w=0.5u l=1740u
xqfix6 cfix IBD efix6 VSS npn13G2 Nx=8
xrfix6 efix6 VSS VSS rsil w=0.5u l=1740u
xqfix7 cfix IBD efix7 VSS npn13G2 Nx=8
xrfix7 efix7 VSS VSS rsil w=0.5u l=1740u
* the cascode gate sits one VGS above a replica of the copy's base, so the copy keeps
* its collector near its base at every corner; EN low grounds the gate and the collector
xmcas dfix vcas cfix VSS sg13_hv_nmos w=20u l=0.45u ng=4 ad=4.2p as=5.6p pd=26u ps=32u
* drawn bent in five legs; the kit's model takes l=34.255u with b=4 as 176.35 um
xrcas VCC vcas VSS rppd w=1u l=34.255u b=4
xmcasr vcas vcas vcasm VSS sg13_hv_nmos w=4u l=0.45u ad=1.4p as=1.4p pd=8.7u ps=8.7u
xrcasr vcasm vcasd VSS rppd w=1u l=48u
xqcas vcasd vcasd VSS VSS npn13G2 Nx=8
xmcoff vcas enb VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmfoff cfix enb VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
* wide and degenerated, so the mirror leaves the cascode its headroom at ss_cold
xrpd VCC spd VSS rppd w=6u l=35u
xmpd dfix dfix spd VCC sg13_hv_pmos w=96u l=2u ng=12 ad=16.2p as=21p pd=114u ps=132u
xrpo VCC spo VSS rppd w=6u l=35u
xmpo DACN dfix spo VCC sg13_hv_pmos w=96u l=2u ng=12 ad=16.2p as=21p pd=114u ps=132u

* bit 6, 8 instances
xmi6 b6n B6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmp6 b6n B6 VCC VCC sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
* each switch is as wide as its bit's share of the base current, so its drop stays under 0.1 mV
xms6 IBD B6 vb6 VSS sg13_hv_nmos w=32u l=0.45u ng=4 ad=5.4p as=7p pd=38u ps=44u
xmz6 vb6 b6n VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xq6_0 DACN vb6 e6_0 VSS npn13G2 Nx=8
xr6_0 e6_0 VSS VSS rsil w=0.5u l=1740u
xq6_1 DACN vb6 e6_1 VSS npn13G2 Nx=8
xr6_1 e6_1 VSS VSS rsil w=0.5u l=1740u
xq6_2 DACN vb6 e6_2 VSS npn13G2 Nx=8
xr6_2 e6_2 VSS VSS rsil w=0.5u l=1740u
xq6_3 DACN vb6 e6_3 VSS npn13G2 Nx=8
xr6_3 e6_3 VSS VSS rsil w=0.5u l=1740u
xq6_4 DACN vb6 e6_4 VSS npn13G2 Nx=8
xr6_4 e6_4 VSS VSS rsil w=0.5u l=1740u
xq6_5 DACN vb6 e6_5 VSS npn13G2 Nx=8
xr6_5 e6_5 VSS VSS rsil w=0.5u l=1740u
xq6_6 DACN vb6 e6_6 VSS npn13G2 Nx=8
xr6_6 e6_6 VSS VSS rsil w=0.5u l=1740u
xq6_7 DACN vb6 e6_7 VSS npn13G2 Nx=8
xr6_7 e6_7 VSS VSS rsil w=0.5u l=1740u

* bit 5, 4 instances
xmi5 b5n B5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmp5 b5n B5 VCC VCC sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xms5 IBD B5 vb5 VSS sg13_hv_nmos w=16u l=0.45u ng=2 ad=2.7p as=5.4p pd=17u ps=34u
xmz5 vb5 b5n VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xq5_0 DACN vb5 e5_0 VSS npn13G2 Nx=8
xr5_0 e5_0 VSS VSS rsil w=0.5u l=1740u
xq5_1 DACN vb5 e5_1 VSS npn13G2 Nx=8
xr5_1 e5_1 VSS VSS rsil w=0.5u l=1740u
xq5_2 DACN vb5 e5_2 VSS npn13G2 Nx=8
xr5_2 e5_2 VSS VSS rsil w=0.5u l=1740u
xq5_3 DACN vb5 e5_3 VSS npn13G2 Nx=8
xr5_3 e5_3 VSS VSS rsil w=0.5u l=1740u

* bit 4, 2 instances
xmi4 b4n B4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmp4 b4n B4 VCC VCC sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xms4 IBD B4 vb4 VSS sg13_hv_nmos w=8u l=0.45u ad=2.7p as=2.7p pd=17u ps=17u
xmz4 vb4 b4n VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xq4_0 DACN vb4 e4_0 VSS npn13G2 Nx=8
xr4_0 e4_0 VSS VSS rsil w=0.5u l=1740u
xq4_1 DACN vb4 e4_1 VSS npn13G2 Nx=8
xr4_1 e4_1 VSS VSS rsil w=0.5u l=1740u

* bit 3, 1 instance
xmi3 b3n B3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmp3 b3n B3 VCC VCC sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xms3 IBD B3 vb3 VSS sg13_hv_nmos w=4u l=0.45u ad=1.4p as=1.4p pd=8.7u ps=8.7u
xmz3 vb3 b3n VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xq3_0 DACN vb3 e3_0 VSS npn13G2 Nx=8
xr3_0 e3_0 VSS VSS rsil w=0.5u l=1740u

* bit 2, 1 instance
xmi2 b2n B2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmp2 b2n B2 VCC VCC sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xms2 IBD B2 vb2 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmz2 vb2 b2n VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xq2_0 DACN vb2 e2_0 VSS npn13G2 Nx=4
xr2_0 e2_0 VSS VSS rsil w=0.5u l=3480u

* bit 1, 1 instance
xmi1 b1n B1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmp1 b1n B1 VCC VCC sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xms1 IBD B1 vb1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmz1 vb1 b1n VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xq1_0 DACN vb1 e1_0 VSS npn13G2 Nx=2
xr1_0 e1_0 VSS VSS rsil w=0.5u l=6960u

* bit 0, 1 instance
xmi0 b0n B0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmp0 b0n B0 VCC VCC sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xms0 IBD B0 vb0 VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmz0 vb0 b0n VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xq0_0 DACN vb0 e0_0 VSS npn13G2 Nx=1
xr0_0 e0_0 VSS VSS rsil w=0.5u l=13920u

* half step
* 0.5 uA on a 1 uA device, so its VBE is 18 mV lower and its resistor 2.3 times bit 0's
xmih hn HALF VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmph hn HALF VCC VCC sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmsh IBD HALF vbh VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmzh vbh hn VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xqh DACN vbh eh VSS npn13G2 Nx=1
xrh eh VSS VSS rsil w=0.5u l=31800u
.ends dac
