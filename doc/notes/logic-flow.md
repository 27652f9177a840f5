# Logic flow

The calibration logic (`neebal_cal`) is placed and routed by the stock OpenROAD-flow-scripts Makefile for the ihp-sg13g2 platform. `make flow` runs it on `flow/config.mk` and `flow/constraint.sdc` from `build/flow`, where every log, report and result is written, with one thread. `FLOW_WORK` and `FLOW_CORES` move the folder and set the thread count. The flow testbench (`benches/flow.tcl`) runs the same target into its own run folder and prints the worst setup and hold slack, the detailed router's violation count and the logic's power.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| `CORNERS` | slow, fast | The kit's own `sg13g2_stdcell_slow_1p08V_125C` and `sg13g2_stdcell_fast_1p32V_m40C` Liberty, for the 1.08 to 1.32 V logic supply. The platform's copies are an older release. Synthesis maps to the slow one. |
| Derate | 0.95 early, 1.05 late | In the SDC, on cell and net delays at both corners |
| `DIE_AREA`, `CORE_AREA` | 92.16 x 94.5 um, core 56.64 x 56.7 um | The stock power grid stops with PDN-0185 on a core under about 54 um in either direction, and its ring needs the platform's 17.5 um margin |
| `PLACE_PINS_ARGS` | top and bottom edges only | See below |
| `MAKE_TRACKS` | `flow/tracks.tcl` | Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, on the cells' grid |
| `FASTROUTE_TCL`, `ROUTING_LAYER_ADJUSTMENT` | empty, 0.3 | The floorplan step then applies 0.3 to Metal2 to Metal5 in place of the platform script's 0.05 |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | The Liberty's fanout limit of 8 also binds the clock tree |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/cts.tcl` | Timing is repaired after the constraints are read again on the built tree |
| `HOLD_SLACK_MARGIN` | 0.1 ns | |
| `FILL_CELLS` | `sg13g2_fill_1`, `sg13g2_fill_2` | No decoupling cells |

The flow unsets `SDC_FILE` before clock tree synthesis, so the configuration passes the same path as `CONSTRAINT_FILE`. `flow/cts.tcl` sets `::clock_tree_built`, sources the SDC, repairs timing and legalises the placement again. The SDC takes its port budgets from `at_mean_arrival` in `/opt/signoff/sdc.tcl`, so after the tree every input and output delay counts from a register clock pin near the mean clock arrival (`-reference_pin`).

With pins on all four edges, a run of `make flow` on the same RTL (last changed in commit 10bc79e) at 40 % core utilisation spent 422 s of its 453 s in the detailed router. One Metal Spacing violation between VDD and the clock's wide root wire on Metal3, at the right edge, took 14 iterations to clear. On the left and right edges every row's Metal1 rail is connected up to the TopMetal ring through a via stack, so the pins are kept to the top and bottom edges, where the router finished in four iterations.

## Constraints

| Port | Constraint | Reason |
|---|---|---|
| `clk` | 1000 ns clock | 1 MHz from the bench |
| `cmp` | input delay 0 to 200 ns after the falling `clk` edge | The comparator is clocked by the rising edge of `cmp_clk`, which follows the falling `clk` edge by 0.72 ns at the slow corner in the run of the results below. The 200 ns budget is the comparator's own allowance. From the logic-level clock edge to `cmp` (kit buffer, up shifter, comparator, down shifter and kit buffer) the path measured 113.5 ns at 2 mV, 129 ns at 200 uV and 145 ns at 20 uV of overdrive at ss_hot, in a copy of the comparator's delay testbench outside the project. A first budget of 100 ns was below those figures. The value is sampled at the next rising edge. |
| `code`, `half`, `en`, `done` | output delay 0 to 250 ns before the falling `clk` edge | The DAC and its level shifters settle between the rising edge that sets a code and the falling edge at which the comparator decides, and the logic gets half of those 500 ns |
| `cal` | false path | It passes a two-flop synchroniser |
| `rst_n` | false path | See below |
| `cmp_clk` | load only | It is a clock, carried from `clk` through `sg13g2_nor2b_1` and the clock gate |
| inputs, outputs | driven by `sg13g2_buf_1`, 10 fF load | |

The gate `sg13g2_lgcp_1` carries the Liberty's own setup and hold checks of `GATE` (strobe) against its `CLK` (the inverted `clk`). A path group `clock_gate` to `clock_gate/GATE` makes every report_checks of the flow list these checks beside the worst path of `clk`.

`rst_n` is asserted and released with no relation to `clk`, and its release is not timed. At the first rising edge after release, every register except `en` and the synchroniser's first stage (`cal_meta`) has its reset value at its D input, so a recovery miss cannot change its state. `en` and `cal_meta` may change one cycle later, which delays the enable and a pending start by one cycle. Note that a metastable `en` reaches the DAC level shifter for the time the flop takes to resolve. A release while `clk` is low raises the clock gate's `CLK` with its latch holding the cleared strobe, so no comparator clock pulse is cut.

## Results

The figures below are from `signoff sim signoff/neebal.toml flow --corner tt --out /tmp/flowcheck`, run on the working tree on top of commit 951ec2b with the flow files of this note, while other simulations ran on the machine (load average 9 at the end). The latency of `cmp_clk` was read from the routed database of that run with its SDC and SPEF.

| Figure | Value | Path |
|---|---|---|
| Worst setup slack | 249.45 ns | `code[6]` flop to its output, slow corner |
| Worst hold slack | 0.12 ns | `cal_meta` to `cal_sync`, fast corner |
| Clock gate setup and hold slack | 499.21 ns, 500.18 ns | `strobe` to `clock_gate/GATE`, slow and fast |
| Detailed router violations | 0 | four iterations (72, 11, 5, 0) |
| Logic power, fast corner | 2.69 uW | 1.81 uW at the slow corner |
| Standard cells | 99 | 20 flip-flops, the clock gate, 9 clock buffers and 18 port and repair buffers among them, besides 453 fill cells |
| Cell area | 1637 um^2 | 51 % of the core |
| CPU time of the testbench | 123.8 s user, 22.4 s system | 2 min 36 s wall time, of which the flow's steps logged 81.6 s user |

The power figure is OpenSTA's estimate from its default input activity at 1 MHz, since no switching activity from simulation is read. Synthesis merges `half` and `done`, which are equal in every state, into one flop, so there are 20 flip-flops for 21 registers of the RTL.
