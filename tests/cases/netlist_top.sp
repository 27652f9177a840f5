netlist reader case with two levels of cells around plain npn devices
.lib netlist_models.lib typ
.INCLUDE "netlist_cells.spice"
.global vbias

* supplies
vcc VCC 0 2.5
vbias vbias 0 1.2
vin in 0 0.75

* amplifier
X1 in out VCC GND amp params: gain=2
+ load = { 1k + 1k }

* follower on the input
xq0 VCC In top_e NPNWRAP ; sensed by the amplifier too
Rtop top_e 0 10k $ follower load

.control
set num_threads=1
op
print all
.endc
.end
