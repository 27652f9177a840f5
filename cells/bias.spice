.subckt bias IBIAS VCB VCASC IBG IBO IBD VCC VSS

* reference
xmn0 IBIAS IBIAS sn0 VSS sg13_hv_nmos w=40u l=4u ng=4 ad=6.8p as=8.8p pd=44u ps=52u
xrn0 sn0 VSS VSS rppd w=4u l=38u

* current mirrors
* 0.25 V of degeneration under each nmos cuts the spread that reaches IBD
xmn1 vbp IBIAS sn1 VSS sg13_hv_nmos w=40u l=4u ng=4 ad=6.8p as=8.8p pd=44u ps=52u
xrn1 sn1 VSS VSS rppd w=4u l=38u
xmp0 vbp vbp VCC VCC sg13_hv_pmos w=40u l=2u ng=8 ad=6.8p as=8.8p pd=48u ps=56u
xmp1 IBG vbp VCC VCC sg13_hv_pmos w=40u l=2u ng=8 ad=6.8p as=8.8p pd=48u ps=56u
xmp2 IBO vbp VCC VCC sg13_hv_pmos w=40u l=2u ng=8 ad=6.8p as=8.8p pd=48u ps=56u

* dac reference, 21/16 of IBIAS
* the cascodes' gates sit the drop of xrsb below the mirror's gate, so xmp3 and xmp4 work at
* the same drain voltage whatever IBD's level, and the ratio is set by the 21 and 16 fingers alone
xmn2 gcas IBIAS sn2 VSS sg13_hv_nmos w=40u l=4u ng=4 ad=6.8p as=8.8p pd=44u ps=52u
xrn2 sn2 VSS VSS rppd w=4u l=38u
xrsb gp4 gcas VSS rppd w=2u l=15u
xrp4 VCC sp4 VSS rppd w=8u l=46u
xmp4 cp4 gp4 sp4 VCC sg13_hv_pmos w=256u l=2u ng=16 ad=44p as=50p pd=290u ps=310u
xmc4 gp4 gcas cp4 VCC sg13_hv_pmos w=256u l=1u ng=16 ad=44p as=50p pd=290u ps=310u
xrp3 VCC sp3 VSS rppd w=10.5u l=46u
xmp3 cp3 gp4 sp3 VCC sg13_hv_pmos w=336u l=2u ng=21 ad=57p as=63p pd=380u ps=400u
xmc3 IBD gcas cp3 VCC sg13_hv_pmos w=336u l=1u ng=21 ad=57p as=63p pd=380u ps=400u

* gain-stage cascode line
* a divider from VCC, about VCC - 0.38 V, so the light side's cascode stays under 1.5 V
* and the gain pair stays under it too while IBIAS is absent and the tails are off
xrcasc1 VCC VCASC VSS rppd w=2u l=25.1u
xrcasc2 VCASC VSS VSS rppd w=1u l=76.6u
xccasc VCASC VSS cap_cmim w=30u l=30u

* input-stage cascode line
* a VBE multiplier at 1.78 VBE, fed from VCC alone so that it stands before IBIAS starts
* it tracks Q1 at 1 VBE and X at 1.55 VBE over temperature
xrcb VCC VCB VSS rppd w=1u l=17.4u
* the diode keeps the multiplier's VCE near 0.65 V, because VCB reaches 1.52 V at ss_cold
xqcbd VCB VCB ncbc VSS npn13G2 Nx=1
xqcb ncbc ncbb VSS VSS npn13G2 Nx=1
xrcba VCB ncbb VSS rppd w=1u l=83u
xrcbb ncbb VSS VSS rppd w=1u l=105u
xccb VCB VSS cap_cmim w=30u l=30u
.ends bias
