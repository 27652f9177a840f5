.subckt input_stage IN FB X VCB VCC VSS

* common emitter
xq1a c1 IN VSS VSS npn13G2 Nx=2
xq1b c1 IN VSS VSS npn13G2 Nx=2
xq1c c1 IN VSS VSS npn13G2 Nx=2
xq1d c1 IN VSS VSS npn13G2 Nx=2

* cascode
* takes Q1's collector-base capacitance out of the feedback path
xq2 X VCB c1 VSS npn13G2 Nx=4

* load and bias
* 610 ohm sets about 2 mA in Q1 with X held at 1.22 V by the feedback
xrc VCC X VSS rppd w=4u l=8.96u
* r_b makes X a VBE multiplier, X = VBE (1 + R_F/R_B)
xrb IN VSS VSS rppd w=1u l=35.5u

* feedback
xrf X FB VSS rppd w=2u l=30.5u
xcf X FB cap_cmim w=3.6u l=3.6u

* wiring estimate
cw1 c1 VSS 5f
cw2 X VSS 10f
.ends input_stage
