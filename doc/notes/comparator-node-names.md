# Comparator node names

SPICE node names are not case sensitive. The first netlist of the comparator called the set-reset latch nodes `q` and `qb`, which are the same nets as the ports `Q` and `QB`, so the output inverters drove the latch nodes themselves. In the delay testbench the comparator gave the same decision for +2 mV and -2 mV, and at an input common mode of 1.6 V the output dropped as soon as the clock fell.

The latch nodes were renamed `state` and `state_b`. No internal node of a cell may share a name with one of its ports, whatever the case.
