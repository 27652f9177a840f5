.subckt neebal IN OUTP OUTN IBIAS CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF EN CMPCLK CMP STEP VCC VDDL VSS

* analog path
xbias IBIAS vcb vcasc ibg ibo ibd VCC VSS bias
xcore IN IN inr inr dacn gp gn vcb vcasc ibg step_hv VCC VSS core
xout gp gn OUTP OUTN ibo VCC VSS output_stage
xdac b6 b5 b4 b3 b2 b1 b0 bh ben dacn ibd VCC VSS dac

* supply decoupling, damped against the bond wires
xdecap VCC VSS decoupling

* comparator on the output pins
xcmp OUTP OUTN clk q qb VCC VSS comparator
xdown q CMP VDDL VSS downshift

* up shifters from the 1.2 V logic
xup6 CODE6 b6 VDDL VCC VSS upshift
xup5 CODE5 b5 VDDL VCC VSS upshift
xup4 CODE4 b4 VDDL VCC VSS upshift
xup3 CODE3 b3 VDDL VCC VSS upshift
xup2 CODE2 b2 VDDL VCC VSS upshift
xup1 CODE1 b1 VDDL VCC VSS upshift
xup0 CODE0 b0 VDDL VCC VSS upshift
xuph HALF bh VDDL VCC VSS upshift
xupe EN ben VDDL VCC VSS upshift
xupc CMPCLK clk VDDL VCC VSS upshift
xups STEP step_hv VDDL VCC VSS upshift
.ends neebal
