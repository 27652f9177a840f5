# CAL synchroniser and comparator clock gate

CAL comes from another clock domain of the chip, so it passes two flops before the edge detector, and the search now starts on the third rising CLK edge after CAL rises instead of the second. DONE rises on the tenth. The calibration testbench's residual window and fringe moved 1 us later (to 11.0 and 11.5 us) for the added cycle. Two cases of the ideal-plant testbench, a restart after a finished search and a restart in the middle of one, waited a fixed number of edges for the old latency and were moved by one edge.

The comparator clock was `strobe & ~clk` in RTL, which is glitch-free only while the inverter on CLK is faster than the strobe flop, and which no timing tool checks. It is now the kit's latch-based clock-gating cell (sg13g2_lgcp_1) clocked by the inverted CLK, with `strobe` as its gate. The gate's latch is open while CLK is high, which is when `strobe` changes, and closed while CLK is low, when the comparator's clock pulse is passed. The cell's setup and hold checks then time `strobe` against the falling CLK edge.

The inversion is a NOR with RST_N (sg13g2_nor2b_1), not a plain inverter. A plain inverter would leave the gate's latch unknown from power-up until CLK first goes high, so a reset applied with the clock stopped would leave the comparator clock unknown. With the NOR, reset holds the gate's clock low, so its latch is open with `strobe` cleared and the comparator clock is low in reset whether CLK runs or not. Releasing RST_N while CLK is low raises the gate's clock with the latch already low, so no pulse is cut.

The reset test of `benches/logic.tcl` runs the ideal-plant testbench on the RTL and on a netlist that it synthesises with Yosys in the kit's cells. Both gave no unknown output over 25 checks each (`signoff sim signoff/neebal.toml logic`, commit 91c01ee with the testbench of the following commit).

RST_N still reaches the flops' asynchronous resets directly, and its release is not timed. At the first rising edge after release every register but `en` and `cal_meta` has its reset value at its D input (see the note on the logic flow), so a release close to that edge can only delay the enable or a pending start by one cycle. The testbenches release it 50 ns (calibration) and 300 ns (power) before a rising edge.
