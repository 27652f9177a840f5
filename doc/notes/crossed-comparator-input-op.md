# Comparator input bench without an operating point at slow and cold

At the crossed corner ss_cold_high (ss, wcs, 2.625 V, 1.08 V, -10 C) the comparator's input-load testbench (`benches/blocks/comparator_input.sp`) stops before its AC analysis. Gmin stepping, source stepping and the transient operating point all fail, every node of the clock path and the comparator reads NaN, and ngspice names `xbuf.net1`.

The same deck at ss, wcs and -10 C converges with VCC at 2.375 V and fails at 2.5, 2.55 and 2.625 V, whatever VDDL (1.08, 1.2 or 1.32 V). It also fails at 0 C and with gmin raised to 1e-10. The up shifter with its kit buffer converges alone, and so does the comparator alone with CLK tied to ground, so the failure needs both: the comparator clocked low through its up shifter. NaN in every node points to a model evaluation that diverges during the Newton iterations rather than to a circuit without a solution. The other comparator testbenches, which start from a supply ramp with `uic`, work at this corner, and so does the whole receiver's calibration, where the comparator is clocked through the same up shifter.

The testbench now sets the comparator's set-reset latch and outputs with a `.nodeset` (`state` low, `state_b`, Q and QB as a stored zero, CLK low), as the note on the comparator's operating point advises, so the solver starts in one of the latch's stable states. It then converges at ss_cold_high and gives 614.7 fF at 1 MHz, and at tt, ss_cold and ff_hot it gives the same figures as before to the last digit.

These runs were `signoff sim benches/crossed/crossed.toml comparator_input --corner ss_cold_high` with VDDL at 1.08, 1.2 and 1.32 V, and direct ngspice runs of its deck with VCC and the temperature changed, on the schematic.
