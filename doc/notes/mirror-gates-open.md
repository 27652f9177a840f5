# Mirror gates left open

The first operating point of the receiver at tt did not converge. ngspice fell back to a transient operating point after reporting a singular matrix at the gate of the output stage's sink and a NaN in the HBT self-heating limiter.

The cause was a naming slip in two blocks. In the output stage the sinks' gates were on a net `vbo` while the diode-connected reference device sat on the port `IBO`, and in the gain stage the tails' gates were on `vbg` while the reference was on `IBG`. Both pairs of sinks therefore floated with no current, and the followers and the gain pair had no bias.

The gates were moved onto the ports (`IBO`, `IBG`). The operating point then converged directly, with 18 mA from VCC. Run: `signoff sim` of a scratch operating-point deck at tt, schematic.
