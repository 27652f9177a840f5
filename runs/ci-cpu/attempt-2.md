# Attempt 2: the transient's truncation tolerance and integration method

ngspice sets trtol to 1 for the whole circuit once an XSPICE device is present, which makes each clock edge of the search take many small steps. `set xtrtol` restores a larger value. Each variant ran `signoff sim signoff/neebal.toml calibration` on a copy of commit 4bfdba3 (xtrtol 4 on a copy of 8264d34), first at tt and +60 uA alone (five variants side by side on the machine), then over all 52 calibration points with `-j 8`.

| Variant | tt, +60 uA, user CPU | All 52 points |
|---|---|---|
| as committed (trtol 1, trapezoidal) | 199 s (transient 182 s) | the clean-clone runs: 146 s a transient on average |
| xtrtol 7 | 135 s (118 s) | 102 s a transient on average, but 7 of 52 stopped with "timestep too small" (during the VDDL ramp near 0.92 us in the VCB diode, and during the search in a gain-pair device of the core) |
| xtrtol 4 | not run alone | stopped at tt, +7.5 uA, at 5.05 us in the same gain-pair device, after 17 points |
| xtrtol 3 | 163 s (148 s) | not run |
| gear and xtrtol 7 | 160 s (144 s) | 139 s a transient on average over 32 points, no stall among them |
| gear | not finished | not run |

Every variant that finished gave the same final code and residuals within 0.001 uA at tt. A larger trtol stalls, and gear takes back most of what it saves, so the transient keeps trtol at 1 and the trapezoidal rule. The runs are deterministic for a given netlist and seed, but a variant that stalls on any of the 52 points, or on the points of a planted fault, fails CI.
