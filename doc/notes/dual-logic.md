# Dual search logic

`neebal_dual_cal` holds the two searches of neebal_dual, one `neebal_cal` for each channel, on one CLK, RST_N and CAL. Each search has its own comparator input, DAC outputs and comparator clock, so each channel is trimmed against its own imbalance, while both start on the same edge, try their bits on the same edges and raise DONE on the same edge. `neebal_dual_cal_cosim` wraps it for d_cosim with one input and one output vector.

| Port | Direction | Function |
|---|---|---|
| `clk`, `rst_n`, `cal` | in | shared by both searches, as in the single channel |
| `cmp_a`, `cmp_b` | in | each channel's comparator, through its down shifter |
| `code_a`, `half_a`, `en_a`, `done_a` | out | channel A's DAC and status |
| `code_b`, `half_b`, `en_b`, `done_b` | out | channel B's DAC and status |
| `cmp_clk_a`, `cmp_clk_b` | out | each comparator's clock, from its own clock gate |

## Shared synchroniser

As first drafted, each search kept its own two-flop synchroniser on CAL. CAL comes from another clock domain, so a rising CAL close to a CLK edge can be caught by one channel's first flop and missed by the other's, and the two searches then run one cycle apart. The same holds for a CAL held high through reset, since the synchroniser's first stage is one of the two registers whose recovery is not timed (see the note on the logic flow). The RTL simulations cannot show this, because they have no metastability.

The dual top now has one synchroniser (`cal_meta`, `cal_sync`), and both searches take its output with their parameter `SYNCHRONISE` cleared, which leaves only their edge detectors. The latency is unchanged: a search starts on the third rising CLK edge after CAL rises and DONE rises on the tenth, as in the single channel. With `SYNCHRONISE` set, its default, `neebal_cal` synthesises to the same netlist as before the parameter was added (Yosys in the kit's typical cells, compared line by line), and `signoff sim signoff/neebal.toml flow --corner tt` on commit 68e8642 gave the single search's figures of the logic flow note again (249.45 ns setup and 0.12 ns hold slack, no violation, 2.69 uW, the routed testbench clean).

The two EN flops are equal in every state and synthesis merges them, as it merges the two edge detectors. Were they kept apart, an untimed release of RST_N could raise one channel's EN a cycle after the other's, which only delays that channel's DAC and is harmless.

## Testbench

`benches/logic_dual.tcl` runs three testbenches in Icarus.

| Testbench | Netlists | Checks |
|---|---|---|
| `dual_ideal_plant_tb` | RTL, and a netlist synthesised with Yosys in the kit's cells | reset with the clock stopped, release, searches to different codes in each channel, ties resolved differently in each, out of range in opposite directions, restarts, reset in a search, CAL held through reset, unknown outputs, and the two channels' HALF, EN, comparator clock, DONE and strobe counts sampled every 10 ns for any difference |
| `dual_model_plant_tb` without noise | RTL | two `neebal_model` instances, each with its own mismatch draws (DAC gain, bit weights, receiver and comparator offsets at the single channel's spreads), at the five corners' parameters and both steps, as drawn and with two draws each, 13 pairs of imbalances from -63 to +63 uA with channel B six places on from A: 390 searches, each code equal to the one its own plant calls for |
| `dual_model_plant_tb` without noise | synthesised netlist | the same with one draw each: 260 searches |
| `dual_model_plant_tb` with noise | RTL | the same at tt with each model's own noise seed, four pairs at both steps, the residual within 2 uA |

Every search is also checked for equal first strobe times, equal DONE cycles and no difference between the two channels' control outputs. The routed netlist of the flow runs `dual_ideal_plant_tb` in `benches/flow.tcl dual`.

## Flow

`make flow-dual` runs the stock OpenROAD flow on `flow/dual/config.mk` in `build/flow_dual` (`FLOW_DUAL_WORK` moves it). That file includes the single search's `flow/config.mk` and changes only the design, its sources, its constraints (`flow/dual/constraint.sdc`) and its area, so the tracks, the post-tree script and every other setting are shared.

| Setting | Value | Reason |
|---|---|---|
| `DIE_AREA`, `CORE_AREA` | 116.16 x 118.44 um, core 80.64 x 80.64 um | About twice the single search's cells at about half the core's area, on the cells' grid, with the platform's margin for the ring |
| Comparator inputs | `cmp_a`, `cmp_b`, 0 to 200 ns after the falling `clk` edge | Each channel's comparator has the single channel's budget |
| DAC outputs | `code_a`, `half_a`, `en_a`, `done_a` and the same of B, 0 to 250 ns before the falling `clk` edge | As in the single channel |
| Path group `clock_gate` | `channel_a.clock_gate/GATE`, `channel_b.clock_gate/GATE` | The flow flattens with a dot between instance names |

## Results

The figures below come from `signoff run signoff/neebal_dual.toml --only spec,faults` on commit c46ecd1, which ran `benches/logic_dual.tcl` and the dual flow testbench, then `benches/flow_dual.tcl` and now `benches/flow.tcl dual`. Timing is from the routed logic at the kit's slow and fast Liberty corners, and the testbenches are from RTL, the synthesised netlist and the routed netlist in Icarus.

| Figure | Value | Path or source |
|---|---|---|
| Failed checks of `logic_dual` | 0 of 702 | RTL and synthesised netlist, ideal plants and models |
| Unknown outputs after reset | 0 | RTL and synthesised netlist |
| Worst setup slack | 249.37 ns | `channel_b.code[6]` flop to its output, slow corner |
| Worst hold slack | 0.11 ns | `cal_meta` to `cal_sync`, fast corner |
| Clock gate setup and hold slack | 499.14 ns, 500.18 ns | strobe to each gate, slow and fast |
| Detailed router violations | 0 | four iterations (74, 8, 4, 0) |
| Routed netlist in `dual_ideal_plant_tb` | 0 failed of 22, no unknown output | routed netlist |
| Logic power, fast corner | 5.37 uW | 3.61 uW at the slow corner, OpenSTA's default activity at 1 MHz |
| Standard cells | 190 | 36 flip-flops and the two clock gates among them, besides fill |
| Cell area | 3095 um^2 | 48 % of the core |

The planted fault `dual_second_synchroniser` puts channel B's search behind a synchroniser of its own after the shared one, so that it starts two cycles after A's. It was caught by `logic_dual` with 686 failed checks.

The CPU time of `signoff sim signoff/neebal_dual.toml logic_dual` was 42.4 s user and 0.4 s system on the testbenches of commit c46ecd1. That of `signoff sim signoff/neebal_dual.toml flow_dual` was 131.9 s user and 22.6 s system (2 min 28 s wall time) on commit 4cca45a, whose synchroniser bypass was later rewritten with the same function, and whose flow gave the same figures as the run above. The fault adds one more run of `logic_dual`. The whole `signoff run` above took 215 s user and 25 s system.
