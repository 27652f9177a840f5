* a stage extracted with resistance, in the form of Magic's netlist
.subckt stage INP INN OUTP OUTN VSS
X1 vcf INP ep VSS npn13g2 nx=1
X2 vcf INN en VSS npn13g2 nx=1
X3 VCC vcf VSS rppd l=2u w=20u b=0
X4 OUTP__t0 ep__t1 VSS rppd l=1u w=10u b=0 postsim=1
X5 en__t1 OUTN__t0 VSS rppd l=1u w=10u b=0 postsim=1
Rw1 ep ep__n1 1.0
Rw2 ep__n1 ep__t1 2.0
Rw3 ep ep__t1 4.0
Rw4 OUTP__t0 OUTP__n1 0.5
Rw5 OUTP__n1 OUTP 0.5
Rw6 OUTP__t0 OUTP 1.0
Rw7 en en__t1 3.0
Rw8 OUTN__t0 OUTN 0.25
Cw1 ep VSS 1e-15
.ends stage
