.subckt bias IBIAS VCB VCASC IBG IBO IBD VCC VSS

* reference
xmn0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=40u l=4u ng=4 ad=6.8p as=8.8p pd=44u ps=52u

* current mirrors
xmn1 vbp IBIAS VSS VSS sg13_hv_nmos w=40u l=4u ng=4 ad=6.8p as=8.8p pd=44u ps=52u
xmp0 vbp vbp VCC VCC sg13_hv_pmos w=40u l=2u ng=8 ad=6.8p as=8.8p pd=48u ps=56u
xmp1 IBG vbp VCC VCC sg13_hv_pmos w=40u l=2u ng=8 ad=6.8p as=8.8p pd=48u ps=56u
xmp2 IBO vbp VCC VCC sg13_hv_pmos w=40u l=2u ng=8 ad=6.8p as=8.8p pd=48u ps=56u
* 64 uA, the dac reference
xmp3 IBD vbp VCC VCC sg13_hv_pmos w=25.6u l=2u ng=8 ad=4.4p as=5.6p pd=32u ps=38u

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
