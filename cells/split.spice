.subckt split IBIAS IBA IBB VCCA VCCB VSS

* one reference pin to two channels: the pin and each channel's bias diode both sink current, so an nmos
* diode and two mirrors pull each channel's share through a pmos turnaround on that channel's own VCC
* 0.25 V of rppd under every device, as in the bias block, so that the resistors' match, and not the
* devices' threshold, sets the ratio; a split error e moves both ends of a channel's range by 64.8 e uA

* the mirrors' drains sit at the turnaround's gate and the outputs near the pin, which is 0.3 V higher at
* tt, 0.6 V at ss and level at ff, so xrd0, xrda and xrdb put each diode's drain 0.3 V from its gate and
* centre the drains' difference, and the error it leaves, over VCC's range

* pin diode and its two mirrors, 80/8 for the drain voltage's pull
xrd0 IBIAS dn0 VSS rppd w=4u l=50u
xmn0 dn0 IBIAS sn0 VSS sg13_hv_nmos w=80u l=8u ng=8 ad=13.6p as=17.6p pd=96u ps=112u
xrn0 sn0 VSS VSS rppd w=4u l=38u
xmna pa IBIAS sna VSS sg13_hv_nmos w=80u l=8u ng=8 ad=13.6p as=17.6p pd=96u ps=112u
xrna sna VSS VSS rppd w=4u l=38u
xmnb pb IBIAS snb VSS sg13_hv_nmos w=80u l=8u ng=8 ad=13.6p as=17.6p pd=96u ps=112u
xrnb snb VSS VSS rppd w=4u l=38u

* channel A's turnaround
xrpa0 VCCA spa0 VSS rppd w=4u l=38u
xmpa0 da pa spa0 VCCA sg13_hv_pmos w=80u l=2u ng=8 ad=13.6p as=17.6p pd=96u ps=112u
xrda da pa VSS rppd w=4u l=50u
xrpa1 VCCA spa1 VSS rppd w=4u l=38u
xmpa1 IBA pa spa1 VCCA sg13_hv_pmos w=80u l=2u ng=8 ad=13.6p as=17.6p pd=96u ps=112u

* channel B's turnaround
xrpb0 VCCB spb0 VSS rppd w=4u l=38u
xmpb0 db pb spb0 VCCB sg13_hv_pmos w=80u l=2u ng=8 ad=13.6p as=17.6p pd=96u ps=112u
xrdb db pb VSS rppd w=4u l=50u
xrpb1 VCCB spb1 VSS rppd w=4u l=38u
xmpb1 IBB pb spb1 VCCB sg13_hv_pmos w=80u l=2u ng=8 ad=13.6p as=17.6p pd=96u ps=112u
.ends split
