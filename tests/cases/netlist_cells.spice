* cells for the netlist reader tests

.SUBCKT amp IN OUT VCC VSS params: gain=1 load=1k
Xstage IN mid VCC VSS stage w = {2 * 1u}
xbuf mid OUT VCC VSS
* the subcircuit name is on the continuation line
+ buffer
.ENDS amp

.subckt stage a y vcc vss w=1u l={ 0.5u + 0.5u }
.subckt half inp col vss
xq col inp vss npnwrap
.ends half
xleft a y vss half
xright a c2 vss half
xrl vcc y gnd rppd w=1u l=2u
xrr vcc c2 0 rppd w={w} l={ l * 2 }
.ends stage

.inc 'netlist_leaf.spice'
