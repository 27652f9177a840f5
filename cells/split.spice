.subckt split IBIAS IBA IBB VCCA VCCB VSS

* one reference pin to two channels: the pin and each channel's bias diode both sink current, so an nmos
* diode and two mirrors pull each channel's share through a pmos turnaround on that channel's own VCC
* 0.25 V of rppd under every device, as in the bias block, so that the resistors' match, and not the
* devices' threshold, sets the ratio; a split error e moves both ends of a channel's range by 64.8 e uA

* pin diode and its two mirrors, xmn0's size
xmn0 IBIAS IBIAS sn0 VSS sg13_hv_nmos w=40u l=4u ng=4 ad=6.8p as=8.8p pd=44u ps=52u
xrn0 sn0 VSS VSS rppd w=4u l=38u
xmna pa IBIAS sna VSS sg13_hv_nmos w=40u l=4u ng=4 ad=6.8p as=8.8p pd=44u ps=52u
xrna sna VSS VSS rppd w=4u l=38u
xmnb pb IBIAS snb VSS sg13_hv_nmos w=40u l=4u ng=4 ad=6.8p as=8.8p pd=44u ps=52u
xrnb snb VSS VSS rppd w=4u l=38u

* channel A's turnaround, 80/2 so that its gate drive stays near the nmos side's
xrpa0 VCCA spa0 VSS rppd w=4u l=38u
xmpa0 pa pa spa0 VCCA sg13_hv_pmos w=80u l=2u ng=8 ad=13.6p as=17.6p pd=96u ps=112u
xrpa1 VCCA spa1 VSS rppd w=4u l=38u
xmpa1 IBA pa spa1 VCCA sg13_hv_pmos w=80u l=2u ng=8 ad=13.6p as=17.6p pd=96u ps=112u

* channel B's turnaround
xrpb0 VCCB spb0 VSS rppd w=4u l=38u
xmpb0 pb pb spb0 VCCB sg13_hv_pmos w=80u l=2u ng=8 ad=13.6p as=17.6p pd=96u ps=112u
xrpb1 VCCB spb1 VSS rppd w=4u l=38u
xmpb1 IBB pb spb1 VCCB sg13_hv_pmos w=80u l=2u ng=8 ad=13.6p as=17.6p pd=96u ps=112u
.ends split
