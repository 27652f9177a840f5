.subckt input_stage IN FB X VCB STEP VCC VSS

* common emitter
* eight instances: the kit spreads each npn13G2 instance on its own
xq1a c1 IN VSS VSS npn13G2 Nx=1
xq1b c1 IN VSS VSS npn13G2 Nx=1
xq1c c1 IN VSS VSS npn13G2 Nx=1
xq1d c1 IN VSS VSS npn13G2 Nx=1
xq1e c1 IN VSS VSS npn13G2 Nx=1
xq1f c1 IN VSS VSS npn13G2 Nx=1
xq1g c1 IN VSS VSS npn13G2 Nx=1
xq1h c1 IN VSS VSS npn13G2 Nx=1

* cascode
* takes Q1's collector-base capacitance out of the feedback path
xq2 X VCB c1 VSS npn13G2 Nx=4

* load and bias
* 560 ohm sets about 2 mA in Q1 with X held at 1.27 V by the feedback
xrc VCC X VSS rppd w=4u l=8.42u
* r_b makes X a VBE multiplier, X = VBE (1 + R_F/R_B), about 1.55 VBE
* so that Q1 and its cascode each keep under 0.25 V of forward base-collector bias
xrb IN VSS VSS rppd w=2u l=57.2u

* feedback
* no capacitor across r_f: the cascode leaves the loop damped without one, and any
* capacitance from X to FB costs bandwidth (20 fF held it near 1 GHz), so keep those wires apart
xrf X FB VSS rppd w=4u l=61u

* lower step
* a second r_f and r_b switched in together halve both, so X keeps its level but for Q1's base current,
* whose drop across r_f halves: X and XR both fall 6 to 16 mV
* the r_f switch sits at FB, where its source is near IN and it keeps 1.52 V of gate drive at ss_cold;
* 40 um holds it at 90 ohm there and 114 ohm at ss_hot, its worst corner, under 3% of r_f, with its smaller diffusion on FB
xrf2 X fs VSS rppd w=4u l=61u
* about 10 fF across r_f2 damps the lower step alone: the drawn core's wiring took its phase margin to 53 degrees
* and its peaking to 1.8 dB at ff_cold without it; the bottom plate is on fs, away from X
xcd X fs cap_cmim w=2.6u l=2.6u
xmsf FB STEP fs VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=8.8p pd=48u ps=56u
* the r_b switch has the full supply as gate drive, and is sized to the same share of r_b at ss_cold (2.00% against 2.07%)
xrb2 IN bs VSS rppd w=2u l=57.2u
xmsb bs STEP VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.8p as=2.3p pd=13u ps=15u
.ends input_stage
