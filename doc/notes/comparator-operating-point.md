# Comparator operating point

In the first cut the tail node of the comparator floated while CLK was low. Its voltage was set only by leakage, and the solver left it anywhere from 0.58 to 0.80 V at ss_cold. A DC operating point of the delay testbench (clock buffer, up shifter, comparator, down shifter and logic buffer) failed at ss_cold after gmin and source stepping. With only the up shifter and the comparator, gmin stepping failed as well, and a 1 Gohm resistor from the tail to ground was enough to make it converge.

XM12 now pulls the tail to VCC together with the other precharge devices, so no node of the input pair floats while the comparator is idle. The pair is then fully off and draws no current. The decision at 2 mV and tt takes 88 ns instead of 80 ns, because the tail starts from VCC.

The set-reset latch still has a third, metastable DC solution, and an operating point often lands on it with `state` near half the supply. The full delay testbench still does not converge at ss_cold, so the transient block testbenches ramp both supplies from zero with `uic` and need no operating point. The AC testbench of the input load (`benches/blocks/comparator_input.sp`), with CLK held low by its up shifter and the inputs balanced, converges at all five corners. A testbench that must have an operating point with the comparator in it should hold CLK low and set `state` with `.nodeset` or `.ic`.
