Design review
=============

The plan was reviewed before any circuit existed, by reading only, in three independent passes: normal operation at typical, limits and mode changes, and the budgets. A second reading of the plan and the specification added two cases. Each case below gives the failing case, its severity, the fix or the reason for none, the run that covers it, and the state of that run. Runs named ``calibration``, ``ac``, ``noise``, ``stability``, ``startup`` and ``power`` are the testbenches of ``signoff/neebal.toml``. Their figures are from the signoff run that ``make check`` made in a fresh clone of commit a8d1e9f, on the schematic, at the five corners and with eight mismatch samples of each imbalance at tt. The figures of ``dac_range`` are from ``signoff sim`` of that block testbench with 20 samples at tt, as ``make blocks`` runs it, on commit a8d1e9f.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 1
     - Untrimmed +60 uA at code 64: the gain stage steers almost all of its current, the heavy side's load drops 0.75 V, and the follower sees 1.6 V (1.7 V at ss_cold).
     - blocks
     - VCE budgeted for a net input of -64 to +64 uA. The followers' collectors share one rppd R_CC that carries a constant 10 mA, so the follower's VCE is I R_L + VBE - 0.3 V. The pull-down sinks are thick-oxide MOS, so no HBT sits below the followers.
     - ``calibration`` row vce at -60, +7.5 and +60 uA over the whole run. Met at every corner, 1.44 V at most (ff_hot, +60 uA, in the gain pair).
   * - 2
     - Untrimmed -60 uA at ss_cold: X reaches 1.54 V across Q1.
     - blocks
     - Q1 is cascoded by an npn13G2 whose base line comes from VCC alone, so it is present before IBIAS. C_F across R_F set the damping in the first cut and was removed later (case 13).
     - Rows vce, peaking and stability. Met at every corner: 1.40 V at most at ss_cold, peaking 0.24 dB at most, phase margin 112 degrees at least.
   * - 3
     - Power-up with VDDL late: the up shifters settle at random and a full-scale code drives X to 1.65 V.
     - blocks
     - EN holds the DAC off until RST_N is released. The up shifters force their output low while VDDL is absent. The logic's reset is asynchronous.
     - ``calibration`` ramps VCC first, then VDDL, then IBIAS, and its vce row covers the ramp. Met at every corner. Row startup met at every corner (2.0 us at most). The up shifter's clamp is shown in ``benches/blocks/upshift.sp``.
   * - 4
     - A single inverting down shifter makes cmp the inverse of Q, so at +60 uA the search clears every bit.
     - blocks
     - Non-inverting down shifter, and the polarity table of the plan kept in the logic.
     - Rows residual and fringe_typical, met (final codes 4, 71 and 123 at tt; fringe 0.011 dB from the transimpedance). The Icarus test runs an inverted comparator and requires it to miss.
   * - 5
     - The search truncates, so at +60 uA it ends with up to 1 uA left, and with the other terms the budget reaches 2.2 uA.
     - blocks
     - HALF switches in a 0.5 uA sink when DONE rises, which centres the residual.
     - Rows residual and residual_mismatch, met at every corner and in every sample (0.55 uA at most). The Icarus test has the exact ties at +60 and -60 uA.
   * - 6
     - The kit spreads each npn13G2 instance by 10 % of area whatever its size, so the DAC's full scale and the amplifier's offset spread too far.
     - blocks
     - Separate instances with emitter degeneration for matching, never larger devices or mm_ok = 0. Four instances for each Q1 and each side of the gain pair. DAC reference, fixed-source copy and upper bits from eight degenerated instances each, with 100 mV across each rsil.
     - Row residual_mismatch, met in all 24 samples (0.55 uA at most). The DAC block testbench ``dac_range`` with 20 samples gives 1.10 uA sigma at code 127 with the half step. Open: see case 12.
   * - 7
     - The stability testbench broke the loop at R_F, inside the extracted core.
     - blocks
     - FB and FBR are pins of the core, tied to IN and INR in ``neebal.spice``. The testbench breaks each loop there with a double injection.
     - Row stability, met at every corner (112 degrees at least).
   * - 8
     - The gain pair's base current through R_ref reads as about -1.2 uA at the input and erodes the untrimmed figure at +7.5 uA.
     - costs margin
     - A replica of one pair device returns four base currents into INP. The untrimmed figure is taken with the DAC disabled.
     - Row untrimmed, met at every corner (7.55 uA at least, at +7.5 uA). Under mismatch, which the row does not sample, the figure at +7.5 uA ranged from 5.1 to 9.9 uA, so the receiver's own offset reaches about 2.4 uA in one sample of eight.
   * - 9
     - 39 calibration runs at up to 3 minutes exceed the CPU budget, and CI takes over an hour on 2 cores.
     - costs margin
     - Run time measured on the first cut. The fringe is applied only at +60 uA, and the other runs end once DONE has settled.
     - Measured, and over the target: 114 to 194 s a run with eight runs sharing eight cores, and ``make check`` took 14 minutes. See the design note on calibration run time.
   * - 10
     - Arithmetic slips in the transimpedance, the reference filter corner and the capacitor areas.
     - minor
     - Corrected in the plan.
     - Rows transimpedance and noise, met at every corner (72.9 dBohm and 112 nA at worst).
   * - 11
     - With VCC up and IBIAS absent, nothing holds the follower emitters down, and HBT pull-down sinks would see about 2 V.
     - blocks
     - The pull-down sinks are thick-oxide MOS, and both cascode lines come from VCC alone, so every HBT stays below 1.5 V with IBIAS absent.
     - ``calibration`` starts IBIAS 0.6 us after VCC reaches its final value, and its vce row covers that window. Met at every corner, 1.44 V at most.
   * - 12
     - The DAC range at +60 uA leaves out the receiver's own offset. With 3 sigma of DAC error and 1 uA of offset, the search ends at code 127 with more than 2 uA left.
     - blocks
     - Open. The spread at code 127 was reduced from 2.0 to 1.10 uA sigma, which leaves 0.9 uA at 3 sigma for the receiver's own offset. More instances for the upper bits and the fixed source are planned.
     - ``dac_range`` with 20 samples at tt, and row residual_mismatch. Taken further in cases 15 and 16.

Review of the first landing
---------------------------

The first whole receiver was reviewed by reading its netlists and the calibration waveform, and by short runs of its own testbenches with extra probes, operating points at the corners, and calibration runs outside the tested imbalances and with another mismatch draw. The figures in the last column are from the runs named there, on the commit that draws the core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 13
     - ``ac`` at ss_hot gave 1041 MHz, set by the input stage alone. The loop's phase margin was 112 to 129 degrees, and the peaking figure was the low-frequency shelf. Drawn wires at IN, FB and X would take more.
     - costs margin
     - C_F removed, because the cascode damps the loop alone. R_B and R_C resized with the cascode line of case 14. The layout keeps FB several tracks away from X, because capacitance from X to FB acts as C_F.
     - Rows bandwidth, bandwidth_stretch, peaking and stability on the extracted core. Met at every corner in the clean-clone signoff run of commit 57e8639, extracted core: 2296 MHz at ss_hot at least, peaking 0.70 dB at most (ff_cold, now a high-frequency peak rather than the shelf), phase margin 61.2 degrees at least (ff_cold) in the receiver and in ``signoff/core.toml`` with the core alone. The crossed corners gave 2662 MHz, 0.78 dB and 59.9 degrees at their worst (note on the crossed corners).
   * - 14
     - At ff_hot the input cascode's base sat at 1.40 V with X at 1.11 V, so its base-collector junction was forward biased by 0.29 V at balance and it neared saturation at +64 uA. The DAC's fixed-source copy had 0.30 V of VCE at ss_cold.
     - costs margin
     - VCB comes from a VBE multiplier at about 1.78 VBE, fed from VCC alone, and X sits at about 1.55 VBE, so Q1 and its cascode share the headroom at every corner. The DAC's copy takes its cascode gate from a replica of its own base.
     - ``benches/blocks/operating_point.sp`` at the five corners, schematic: at balance Q1 at most 0.216 V and the cascode at most 0.201 V forward, the DAC's copy 0.59 to 0.85 V of VCE. At +64 uA the cascode is 0.40 to 0.45 V forward with 0.40 to 0.46 V of VCE, and the output keeps the sign of the input. See the note on the input cascode's headroom.
   * - 15
     - Over the eight residual_mismatch samples the untrimmed figure at +7.5 uA spanned 5.1 to 9.9 uA, about 1.5 uA sigma of own offset against 1 uA budgeted. With the DAC's spread the range at +/-60 uA was nearly used.
     - costs margin
     - Offset cut at its contributors: Q1 of both stages as eight instances each, the gain pair as eight a side, four-instance followers, R_F and R_B at four times their area, larger gain loads and bias mirrors.
     - ``make mismatch`` (30 fixed-seed samples at tt, extracted core): 0.92 uA sigma of offset. The range is met at -60 uA with 0.72 uA to spare at 3 sigma and missed at +60 uA by 0.12 uA. Three attempts are recorded under ``runs/dac-range-offset/``, and the row stayed in ``signoff/pending`` until the fourth attempt closed it (case 27). Row residual_mismatch met in all 24 samples of the same signoff run (0.70 uA at most).
   * - 16
     - The DAC's rsil degeneration added up to about 188 mm at 0.5 um, more than the core.
     - costs margin
     - The reference as sixteen instances, the upper bits as eight or fewer, and one instance as large as its weight allows for each of bits 3 to 0.
     - 78 mm of rsil and about 81,000 um2 estimated from device sizes (note on the DAC's area). The DAC's gain error reaches 4.4% at 3 sigma against 3%, listed in ``signoff/pending``. ``dac_range`` is not drawn.
   * - 17
     - CI took 71 CPU minutes before the core was drawn, and a two-core machine with extraction, model, flow and faults would reach the 120-minute limit. Most of a calibration run went into the kit buffers.
     - costs margin
     - The calibration transient reaches its first trial 2 us sooner, drives the fringe from a sine source for 11 cycles with breakpoints every 0.5 ns, caps the step at 10 ns and uses KLU. The kit buffers stay, because replacing all of them cut the load time by only 16 %. Both planted faults aim at short checks, the ac testbench and LVS.
     - A calibration run at tt and +60 uA takes 88.9 s of CPU against 220.7 s (note on the calibration run time). The clean-clone ``make check`` of commit 57e8639 took 12 minutes of wall time and 84 CPU-minutes on eight cores, with the core's DRC, LVS, extraction and both faults included.

Review of the model and the logic
---------------------------------

The search logic with its CAL synchroniser and clock-gating cell, the real-number model and the logic testbench around it were reviewed against the specification and their plan, by reading and by short runs of copies of the RTL, the testbenches and the comparator's delay testbench outside the project. Six cases were reported. The sequences of the search, the reset with the clock stopped or running, the clock gate at the start and end of a search, the comparator's regeneration against the half cycle, and the logic testbench's response to six planted slips of the search (an inverted CMP, HALF held low, the LSB always kept or always cleared, a plain inverter for the NOR, a one-flop synchroniser) were found sound. The figures in the last column are from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 18
     - With rising CLK edges at 1.5 and 2.5 us, a CAL pulse from 1.6 to 2.4 us never reaches the synchroniser's first flop, and no search runs.
     - minor
     - The datasheet asks for CAL high for at least two CLK periods. No asynchronous capture of CAL was added, because it would bring a second clock into the logic's timing.
     - The ideal-plant testbench pulses CAL for two periods in every search case (``logic`` testbench). The lost short pulse is not a test case.
   * - 19
     - CAL raised between the eighth and tenth edges of a running search lets the old search raise DONE 1.5 us after the new CAL, with the old code. CAL raised after a finished search leaves DONE high until the third edge.
     - minor
     - The datasheet's host rule: after raising CAL, wait for DONE to fall, then to rise.
     - ``restart_second`` and ``restart_mid_search`` of the ideal-plant testbench check the fall and the final code.
   * - 20
     - The DAC's HALF pin tied to VSS in ``neebal.spice`` passes every row: residuals at tt of 0.95, 0.71 and 0.79 uA and at most 1.23 uA over the 24 mismatch samples, against 2 uA. The model takes the half step at the DAC's own pin, so it does not move.
     - costs margin
     - The model testbench also takes the half step through the receiver's HALF pin and prints both (``half_step_ua``, ``receiver_half_step_ua``). No locked row fails on the slip, because the residual rows still hold, so no fault is planted for it.
     - ``signoff sim signoff/neebal.toml model --corner tt`` on the commit that adds this row: 0.5101 uA at the DAC and 0.5419 uA through the receiver, the latter divided by the 10 MHz transimpedance.
   * - 21
     - The model testbench held every search to a 2 uA residual, which passes a zero or reversed half step in the plant, and came within 0.08 uA of failing on a drawn plant's own differential nonlinearity at the 63 to 64 carry (ff_hot, draw 3, 0 uA).
     - minor
     - Without noise, the final code must equal the plant's own search exactly and no residual bound is applied. With noise the 2 uA bound stays, at tt only.
     - ``logic`` testbench.
   * - 22
     - The flow's input delay on ``cmp`` allowed 100 ns after the falling CLK edge, below the 113.5 ns (2 mV), 129 ns (200 uV) and 145 ns (20 uV) measured at ss_hot from the logic-level clock to ``cmp``.
     - minor
     - 200 ns, the comparator's own allowance, with the measured figures in the constraint file.
     - ``flow`` testbench, setup slack.
   * - 23
     - The logic testbench's plants are copies in ``tests/cases/``, and nothing compared them with the cells, so a change to the DAC or the comparator would never reach the logic testbench.
     - minor
     - The model testbench compares its fresh parameters with the plant of its corner and fails beyond 1%, 0.1 uA of offset or 0.1 mV of comparator offset, asking for ``make model-parameters``.
     - ``model`` at the five corners.

Review of the signed-off receiver
---------------------------------

The receiver signed off with its core drawn was reviewed by reading its netlists, the model, the logic and the records, and by runs of copies of its testbenches: operating points with IBIAS present and absent, supply orders and dips, the DAC at the voltage that the receiver sets on DACN, and the calibration testbench without the logic's image. No requirement was eased. The fixes below came with the drawn DAC and output stage, so the covering runs simulate the core, the DAC and the output stage from their extracted layouts unless the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 24
     - The gain stage's replica tail ``xmtr`` is an sg13_lv_nmos. With IBIAS absent, which every power-up passes through because VCC comes first, its drain rose to 1.60 V (tt), 1.67 V (ff_cold) and 1.76 V (ff_hot) with its gate at 0, and in operation it sat at 0.86 to 1.17 V. No testbench printed MOS voltages.
     - blocks
     - A thick-oxide cascode ``xmcr`` (sg13_hv_nmos, 20 um by 0.5 um) between the replica and its tail, with its gate on XF, which the input stages hold from VCC alone. The core's layout was redrawn with it. The calibration testbench prints ``lv_max_v``, the highest drain-source, gate-source or gate-drain voltage of every thin-oxide MOS of the analog blocks over the whole run, and the project's row thin_oxide holds it to 1.32 V. The inverters at the up shifters' inputs run between VSS and VDDL like the kit's logic cells and are printed apart as ``shifter_lv_max_v``.
     - Row thin_oxide in the signoff run of commit 2da5b2b: 0.92 V at most (ss_cold, -60 uA) over the 39 calibration runs, against 1.32 V. ``operating_point`` at the five corners on commit 50b7391: 0.70 V at most with IBIAS present and 1.03 V with IBIAS absent (ss_cold). Met. The up shifters' input inverters reach 1.359 V at ff_cold (1.355 V at ff_hot) on the code lines' edges, because the kit buffers' undershoot adds to VDDL at its 1.32 V maximum, as it does for the kit's own cells on VDDL; ``shifter_lv_max_v`` prints it, and no row holds it.
   * - 25
     - ``dac_range`` held DACN at 0.85 V, but R_inj's drop puts it at 0.49 to 0.55 V at CODE 127 with HALF and near 1.1 V at CODE 0. At 0.5 V the sinks' base-collector junctions are forward biased by 0.28 to 0.30 V (ss_cold), and CODE 127 lost 0.10 to 0.11 uA.
     - costs margin
     - Every DAC testbench (``dac_range``, ``dac_steps`` and the DAC runs of the model testbench) loads DACN through an rppd of R_inj's size into eight diode-connected npn13G2 that hold the input's own VBE. The sinks got no extra headroom: DACN falls to 0.46 V at ss_hot, too low for a cascode under it, and less degeneration took the gain error to 0.76% sigma, at the edge of its budget. A sweep of DACN showed the loss to be the sinks' output conductance rather than saturation, and it is now inside every figure of the range. The final units carry 188 mV (case 27), which raises that forward bias to 0.39 V at ss_hot, CODE 127.
     - ``dac_range`` at the five corners (schematic of bias and DAC, commit 50b7391): DACN at CODE 127 with HALF is 0.458 to 0.593 V. ``make mismatch``: see case 27.
   * - 26
     - The fixed source's cascode ``xmcas`` had 0.096 V of VDS at ss_cold, because the PMOS diode took 1.48 V of VSG, and the copy's base-collector junction was at +0.02 V.
     - minor
     - The fixed source's PMOS mirror is 96 um by 2 um with 1.5 kohm of rppd under each source.
     - ``operating_point`` at the five corners, on commit 50b7391: ``vds_dac_cascode_v`` 0.344 V (ss_cold) to 0.739 V (ff_hot), and the copy's base-collector junction forward biased by 0.085 V at most (ss_hot), with the final 188 mV units. Met.
   * - 27
     - IBD stood 2% above 64 uA only because the bias block's xmp3 and xmp0 worked at different drain voltages, and that excess held the range. Without it the mean margin at +60 uA was 2.7 uA, less than the receiver's own offset needs at 3 sigma (2.76 uA).
     - blocks
     - The DAC's gain is designed: IBD comes from its own mirror at 21/16 of IBIAS, with PMOS cascodes that hold its output and its diode at one drain voltage, and feeds a reference of sixteen units, so the step is 1.0254 uA by design. The reference, the fixed copy and bits 6 to 3 share one unit (npn13G2 Nx=8 over 1740 um of rsil, 188 mV at 8 uA), the bias block's NMOS mirrors have 0.25 V of rppd degeneration, and the bit switches scale with their bits' base current. The gain error is judged about the design step.
     - ``make mismatch`` (tt, 30 fixed-seed samples, core, DAC and output stage extracted), attempt 6 under ``runs/dac-range-offset/``, on commit 50b7391: offset 0.11 uA mean, 0.85 uA sigma. The range leaves 1.52 uA at +60 uA and 2.10 uA at -60 uA beyond 3 sigma of offset and DAC together. The gain error spans -2.08% to +1.01% at 3 sigma. Both items are met and have left the pending list. Attempt 4 (125 mV units) met both on the DAC's schematic, and attempt 5 shows its gain error at -3.05% once the DAC was drawn. ``dac_range`` at the five corners: steps of 1.0135 to 1.0241 uA.
   * - 28
     - The datasheet stated only VCC-first supply orders, and no supply rejection or load limit.
     - minor
     - ``make orders``: the whole receiver at +60 uA with IBIAS first, VDDL first, a 100 us VCC ramp, a VCC dip to 2.0 V and VCC to 0 V and back after DONE, the VCC rejection in an ac testbench, and a testbench that draws common-mode current from the load. The datasheet gives the figures and the load's common-mode limit.
     - ``make orders ORDERS_CORNERS=tt,ff_hot`` on commit 50b7391: every order ends at CODE 122, with 1.345 V of VCE and 0.747 V on a thin-oxide device at most, and both dips hold the code, the output back within 1 uA after 0.080 us at most. The supply-rejection and load testbenches at the five corners: 29.5 nA/mV at the input at most (100 MHz, ss_hot), and a common-mode limit of 0.77 mA during the search and 12.09 mA after it (ss_cold). In the datasheet.
   * - 29
     - ``signoff sim ... calibration`` without ``build/rtl/neebal_cal.vvp`` ran 16 minutes on 1 s of CPU, because ngspice only logs that it cannot open the image and then waits.
     - minor
     - The calibration and orders testbenches check for the image before they start ngspice and fail at once.
     - ``tests/benches.test`` runs the calibration testbench in a copy of the project with no build folder and expects the failure, and with an empty image expects it to go on. Met.

The same review found that a new user's ``make sim`` scrolled about a hundred "sorry: ifnone" lines of Icarus reading the kit's cell models before its result. The compiler's messages now go to ``build/rtl/iverilog.log``, which is shown in full when the compile fails. The README and the datasheet now say how a chip team simulates neebal in its own testbench.

Review of the transimpedance step
---------------------------------

The plan's section on the transimpedance step was reviewed against the cells as built, by runs of copies of the input stage with the switches at four corners and of the model against .noise and a transistor transient, and by recomputing the records. No requirement was eased. The fixes below came with the lower step, so the covering runs simulate the core, the DAC and the output stage from their extracted layouts unless the last column says otherwise. The receiver's rows are from the signoff run that ``make check`` made in a fresh clone of commit 6d1af94, at the five corners and with 8 mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 30
     - With STEP high the gain and output stages' offsets refer to the input through half the transimpedance, so the receiver's own offset spreads 1.55 uA sigma against 0.91 uA (30 samples at tt on a schematic copy), and the range at +60 uA needs 5.6 uA at 3 sigma against 3.97 uA. Calibrating in the imaging step does not help, because the offset takes range. Rows at nominal alone would never show it.
     - blocks
     - The range is budgeted in both steps by ``make mismatch`` (``benches/dac/budget.tcl``), and the lower step's residual rows carry 8 mismatch samples at +60 uA, because a search that ends at the range's edge in the 3 sigma tail leaves the shortfall as residual, which the specification's 2 uA must cover.
     - ``make mismatch`` on commit 68dbf3a (attempt 8, tt, 30 samples, drawn blocks extracted): offset 0.84 uA sigma with STEP low and 1.66 uA with STEP high. The range is met at 3 sigma with STEP low (1.48 uA left at +60 uA, 2.19 uA at -60 uA) and short with STEP high, by 0.73 uA at +60 uA and 0.15 uA at -60 uA. Rows residual_low_mismatch and residual_switched_mismatch met in all 8 samples, 0.84 uA and 1.83 uA at most (codes 119 to 126), so none of these samples ended at the range's edge.
   * - 31
     - The R_F switch cannot be both under 3% of R_F (about 40 um at ss_cold, 103 ohm) and under 20 fF at FB: it puts about 0.12 pF there when on. The loop gain stays at 25.5 dB at 1 MHz, because R_B halves too, while the crossover moves from 2.9 to 4.3 GHz.
     - minor
     - The switches stay at 40 um (xmsf) and 10 um (xmsb), with 1.5 to 2.6% and 2.0 to 2.8% of their resistors over the corners (xmsf's worst is ss_hot). Off, xmsf adds 16 fF at FB. Drawn, the lower step peaked by 1.76 dB at ff_cold with 52.8 degrees, because the layout's capacitance at X and IN took 11 degrees at its higher crossover, so a 10 fF cap_cmim across each second R_F (``xcd``) damps the lower step alone (see the notes on the lower step's switches and damping). The branches cost the upper step about 18% of its bandwidth, 1886 MHz at ss_hot against 2298 MHz before.
     - Rows stability_low (67.3 degrees at least, ff_cold), peaking_low (0.29 dB at most, ff_cold), bandwidth_low (2352 MHz at least, ss_hot) and noise_low (148.9 nA at most, ff_hot), and stability_low of ``signoff/core.toml`` with the core alone (67.3 degrees). Met.
   * - 32
     - The step's rows with every imbalance at every corner, and the dual's three pairs at every corner, would add 15 and 15 transients (31 and about 62 CPU minutes) to the 107 CPU minutes that CI took then, past 150 and 200.
     - costs margin
     - One imbalance a corner in the lower step (+60 uA at tt, ss_hot and ff_cold, -60 uA at ss_cold and ff_hot) and 8 samples at +60 uA at tt, as separate runs (``step = 1``) with no fringe; the ac, noise and stability decks run each step from one netlist; the calibration transient's step cap rose from 10 to 50 ns, which saved about 11% of its CPU time.
     - The clean-clone runs of commits 6d1af94 and f291a73 took 215 and 206 CPU-minutes (189 for the same work in that of commit 2ccf7d2), against 150. Missed then, with three attempts under ``runs/ci-cpu/``. With the whole-receiver transients at reltol 1e-3 (the fourth attempt), the clean-clone run of commit 901a8da took 147 CPU-minutes with the package's rows added, within the 160 that CI now allows, and the item left ``signoff/pending``.
   * - 33
     - The model's noise was white at 3.62 pA/rtHz, while .noise gives 14.5 pA/rtHz at 10 kHz, 6.4 at 1 MHz, 3.9 at 800 MHz and 5.5 at 2 GHz, so the model's output noise was 4.1 dB low over all frequencies.
     - costs margin
     - The model's input noise is fitted to .noise from 10 kHz to 6 GHz in each step as a white level with a flicker term, a shelf near 3 MHz (the dummy's noise below the reference filter's corner) and a rising term, and the model testbench compares the model's output noise record with the .noise output density in two bands.
     - Model testbench at the five corners (``make model-parameters`` on commit 68dbf3a, drawn blocks extracted): model over transistors -0.07 dB at tt from 1 to 800 MHz and -0.00 dB from 122 kHz to 1 GHz with STEP low, 0.05 and 0.16 dB with STEP high. Met, as figures without a row.
   * - 34
     - The model's limiter was a symmetric tanh, while the transistors compress at 57.9 uA out of IN and 51.8 uA into it, so a 40 uA fringe at 10 MHz gave -49.9 dBc of HD2 on the transistors and -64.9 dBc on the model.
     - costs margin
     - Each side of the null has its own limit, set where the transistors' DC transfer compresses by 1 dB, and its own sharpness, fitted up to 1.25 times that point, in each step. The model testbench prints HD2 and HD3 of a 40 uA, 10 MHz fringe from a 300 ns transistor transient beside the model's.
     - Model testbench at tt: HD2 -50.5 dBc on the transistors and -47.4 dBc on the model, HD3 -37.4 and -36.8 dBc, with STEP low. The model's HD2 is 2.0 to 4.3 dB high over the corners. Met, as figures without a row.
   * - 35
     - The depth profile's "dynamic range" (63.5 dB) was a fixed 5 uA reflector over the median noise bin, its reflectors were pure tones, the 800 MHz one sat 0.4 bin off centre, and its "largest bin" was a noise bin.
     - costs margin
     - The record is a chirped fringe, linear in wavenumber, from reflectors on bin centres, under a Hann window over 16384 samples at 2 GS/s (bin 122.07 kHz, noise bandwidth 183.1 kHz). The dynamic range is the largest fringe within 1 dB of compression over the mean noise power of a bin, and the spurs come from a noiseless run.
     - ``make records``: see the datasheet's records table and the depth profile's curve.
   * - 36
     - A drift of the imbalance during the search breaks the 2 uA limit (0.3 uA/us from CAL to DONE ended at CODE 63 with 2.33 uA at tt on the transistors), and the datasheet said only that the photocurrents must be still.
     - costs margin
     - A drift record on the model runs the search under imbalances that ramp from CAL to DONE, from -60 to +60 uA and finely near zero, and the datasheet gives the tolerable rate.
     - ``make records``: the tolerable drift is in the datasheet's records table and its section on calibration. A redundant decision in the search is the answer if a user needs more.

Review of the drawn DAC and output stage, and of the second channel's plan
--------------------------------------------------------------------------

The DAC and the output stage as drawn and signed off were reviewed by reading their cells, layout scripts, testbenches and notes, and by runs of copies: the output stage extracted with its wiring resistance, a sweep of DACN at CODE 127 on the extracted DAC, and the kit's antenna deck. The second channel's plan was reviewed against the cells as built, by runs of a two-channel copy over a package of 1 nH and 0.2 ohm a pin with the photodiode rails on the board. No requirement was eased. Rows 40 to 42 belong to the second channel, as does row 37, which the transimpedance step's review left to it, and the rows below give their state with the second channel built. Unless the last column says otherwise, the receiver's rows are from the signoff run that ``make check`` made in a fresh clone of commit 901a8da, at the five corners and with 8 mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 38
     - The output impedance row was judged on a capacitance-only extraction, so the 33 ohm back-termination was seen without the metal and vias between the emitters and the pad. Extracted with resistance, the earlier layout had 4.873 ohm of path on OUTP and 6.257 ohm on OUTN, and the differential output impedance read 122.4 ohm at ss_hot against 120 ohm (110.1 ohm at tt).
     - blocks
     - The output stage is extracted with its resistance (``parasitics = "rc"``) in ``signoff/output_stage.toml`` and in the receiver's listing in ``benches/receiver.toml``; the core and the DAC stay capacitance-only. The followers are interleaved ABBA BAAB, so both sides' buses, back-terminations and straps are mirror images and extract 3.668 and 3.676 ohm (``make wiring``), and the back-termination is 31 ohm (l = 0.92 um). See the design notes on the output stage's layout and wiring resistance.
     - Row back_termination of ``signoff/output_stage.toml`` on the resistive extraction: 87.6 to 112.4 ohm over the five corners (ff_cold lowest, ss_hot highest), against 80 to 120 ohm. Rows transimpedance and bandwidth of the receiver with it: 74.2 dBohm at least (ff_hot) and 1875 MHz at least (ss_hot), in the clean-clone run of commit 5a391af. Met.
   * - 39
     - Every testbench shared one ideal ground and supply, and the cells had no on-die decoupling. Over a package of 1 nH and 0.2 ohm a pin, the signal current returns through the VSS bond wire to the photodiodes' rails, and IN moves against them.
     - blocks
     - ``cells/decoupling.spice``: ten cap_cmim units of 5.05 pF, each in series with a 70 ohm rppd, 50.5 pF with 7.0 ohm at typical and 0.0336 mm2 of MIM, so the bank forms no resonance with the supply bond wires. The package testbench ``benches/package.sp`` and the rows transimpedance_package, bandwidth_package, peaking_package, flatness_package and supply_impedance_package (at most 12 ohm from 1 MHz to 2 GHz), at every corner. The planted fault decoupling_damping_left_out returns every unit past its rppd and is caught by supply_impedance_package.
     - Rows transimpedance_package (74.2 dBohm at least, ff_hot), bandwidth_package (1751 MHz at least, ss_hot), peaking_package (0.41 dB at most, ff_cold), flatness_package (0.15 dB at most, ff_cold) and supply_impedance_package (8.85 ohm at most, ff_hot, against 12), in the clean-clone run of commit 5a391af. The fault raised the supply impedance to 48.2 to 51.8 ohm. Met.
   * - 37
     - One IBIAS split to two channels scales each channel's DAC by the split's error, which takes range at +/-60 uA as the DAC's own gain error does.
     - costs margin
     - The split's spread joins each channel's range budget at 3 sigma: ``make mismatch`` runs the split's own testbench with 30 fixed-seed samples at tt, and ``benches/dac/budget.tcl`` moves each end of a channel's range by the split error times that end's own current, one draw a channel.
     - ``make mismatch`` on commit 9c092d9 (drawn blocks extracted, split on its schematic): in the upper step 1.25 uA left at +60 uA and 2.34 uA at -60 uA beyond 3 sigma, against 1.29 and 2.39 uA for one channel alone; in the lower step -1.15 and +0.19 uA, against -1.12 and +0.22 uA. The dual's calibration row residual_dual at tt, the clean-clone runs of commits 69cb491 and 0811f29 at ss_hot (0.504 uA), and ``make dual-corners`` at the other three corners and both pairs (commit bf68a1f) were met on the nominal draw. The dual's calibration was not run with mismatch samples. Met in the upper step; the lower step's shortfall at +60 uA is the receiver's own and is unchanged by the split.
   * - 40
     - Between two channels on one VSS pin the crosstalk depends on the bond wire, and decoupling alone puts a resonance in the band.
     - costs margin
     - Each channel of neebal_dual has its own VCC and VSS pins and its own decoupling, and VDDL, STEP and IBIAS are the only shared pins. The rows crosstalk_1nh and crosstalk_2nh of ``signoff/neebal_dual.toml`` take the undriven channel's differential output over the driven one's, in both directions, from 1 MHz to 800 MHz, with 1 nH and with 2 nH in every pin (``benches/dual/package.sp``).
     - ``signoff run signoff/neebal_dual.toml --only spec,faults`` on commit 196fdc4: -85.9 dB at most with 1 nH and -76.9 dB with 2 nH (both ss_hot, from A to B at 800 MHz), against -40 dB. Met with the two VSS nets apart on the die. A copy of the ss_hot deck with a resistor from VSSA to VSSB read -40.2 dB at 3 ohm with 1 nH and -39.3 dB at 10 ohm with 2 nH, so the substrate's resistance between the channels is to be extracted when they are assembled (datasheet, "Rows of neebal_dual"). Open on that point.
   * - 41
     - A dual calibration transient costs 614 s of CPU without the package's inductance and 927 s with it, against 167 s for one channel.
     - blocks
     - The dual's residual transients carry the package's resistance and the decoupling but not its inductance, which the ac rows cover. CI runs (+60, -60) uA at tt, and ``make dual-corners`` runs the other four corners and the pairs (-60, +7.5) and (+7.5, +60) uA, with a recorded summary.
     - ``runs/dual-calibration/record.md``: the dual transient took 202.3 s of CPU with 3,193 time points at tt on commit d076383, about 2.6 single transients, and 194.7 s at ss_hot. The clean-clone run of ``.ci/run`` on commit 69cb491, the first with neebal_dual and with its calibration at tt and ss_hot, took 158 CPU-minutes (9,400 s of user and 107 s of system CPU), within the 180 that CI allows. The runs of commits 0811f29 (the same work) and aff3845 (without ss_hot) took 180.4 and 190.5 CPU-minutes with the same figures, on a machine that ran the single-channel transients 20% and 33% slower (see the design note on the calibration run time), so the budget stands in ``signoff/pending``. ``make dual-corners`` ran the other corners on commit bf68a1f, every figure within its limit. Open on the CPU budget.
   * - 42
     - The IBIAS split of the second channel is not sized.
     - costs margin
     - ``cells/split.spice``: an NMOS diode and two mirrors (80/8) into a PMOS turnaround (80/2) on each channel's own VCC, every device on 0.25 V of rppd, and 0.3 V of rppd between each diode's gate and drain, which centres the error that the drain voltages leave over VCC's range (see the design note on the IBIAS split). Row split_error at every corner, the spread in ``make mismatch``, and the planted fault split_output_finger (channel B's output PMOS a finger wider).
     - ``signoff run signoff/neebal_dual.toml --only spec,faults`` on commit 196fdc4: split_error 0.263% at most (ss_hot), from -0.263% to +0.234% over the five corners, against 0.5%; the fault raised channel B's current by 3.8 to 5.2% and was caught at every corner. ``make mismatch`` on commit 9c092d9: 0.241% sigma (A) and 0.230% (B). Met.
   * - 43
     - ``benches/cosim.inc`` refers the logic's bridges to node 0, and the testbenches tied the photodiode rail and the pads to node 0, so a package testbench built on them would put the rails on the die's VSS and hide rows 39 and 40.
     - minor
     - Node 0 is the die's VSS. In ``benches/package.sp`` and in the whole-receiver transients of ``benches/bench.tcl`` (calibration, orders and the model's receiver deck) the package stands between node 0 and a board node, to which the supplies, the IBIAS reference, the photodiode pair with its rails and pads, and the load refer. The logic's inputs refer to node 0, as the on-die logic does. In the dual's testbenches node 0 is channel A's die VSS, and channel B's VSS reaches the board's ground through its own pin.
     - The package rows, every calibration row of the receiver, which carry the package's 0.2 ohm a pin, and the dual's rows on ``benches/dual/package.sp``, ``benches/dual/gain_match.sp``, ``benches/dual/power.sp`` and ``benches/dual_calibration.tcl``. Met.
   * - 44
     - Small items: the DACN and cascode notes kept the 125 mV figures; xrcas was l=180u in the schematic but drawn 34.255 um with b=4; ``layout/draw.py.orig`` was committed; ``make model-parameters`` printed an unexplained Error 2 once; the crossed corners were not rerun on the final DAC; VDDL and IBIAS both ahead of VCC were not simulated; the datasheet's tables printed six digits.
     - minor
     - The DAC's notes give the 188 mV units' figures from a DACN sweep testbench (``benches/blocks/dac_dacn.sp``), which ``make blocks`` now runs. ``cells/dac.spice`` gives xrcas the bent PCell's own l=34.255u and b=4. ``layout/draw.py.orig`` was removed and patch leftovers are ignored by git. The Error 2 came from parallel KLayout runs that share TMPDIR, where the kit's PCell library writes and deletes fixed file names, so each KLayout run of ``mk/layout.mk`` gets its own (see the note on parallel KLayout runs). ``benches/orders.tcl`` has a case with VDDL and then IBIAS ahead of VCC. The document generators round to three significant figures and keep a digit of the margin to a bound.
     - ``signoff sim signoff/neebal.toml dac_dacn`` at the five corners on commit 871e245 (DAC extracted): at ss_hot 0.052, 0.153 and 0.265 uA lost at 0.46, 0.42 and 0.40 V of DACN, the copy's base-collector bias +0.084 V, and the cascode keeps 0.344 V at ss_cold. ``signoff run signoff/dac.toml`` after the xrcas change: LVS matched, every step within 0.0258 uA. Two side-by-side ``make -B -j3 layout`` in scratch copies, five rounds each: 2 of 10 failed before the fix and 0 of 10 after, and ``make -j5 model-parameters`` exited 0 on commit f869cbf and again for the plants committed in 79e6d36. ``make crossed`` and ``make orders ORDERS_CORNERS=tt,ff_hot`` on commit f997d6b: every copied row met at the four crossings (closest, VCE 1.489 V at ss_cold_high), and every order, the new one included, ends at CODE 122 (datasheet and crossed-corner note). ``tests/doc.test`` covers the rounding. Met.
   * - 45
     - VCC's rise time was unstated; faster than the testbenches' 0.5 us can exceed 1.5 V VCE. Dip recovery times predated the decoupling.
     - minor
     - Datasheet and README require at least 0.5 us; recovery column removed.
     - Documents only; no new run.
