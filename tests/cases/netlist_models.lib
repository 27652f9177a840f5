* stand-in model library with the kit's layout of sections

.lib typ
.model qn npn bf=100
.subckt npnwrap c b e
q1 c b e qn
.ends npnwrap
.subckt rppd 1 2 bn w=1u l=1u
r1 1 2 {1k * l / w}
.ends rppd
.endl typ

.lib weak
.model qn npn bf=50
.subckt npnwrap c b e
q1 c b e qn area=0.5
.ends npnwrap
.subckt rppd 1 2 bn w=1u l=1u
r1 1 2 {1.2k * l / w}
.ends rppd
.endl weak
