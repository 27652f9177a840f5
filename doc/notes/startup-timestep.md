# Start-up testbench stalled at ff_hot

## Failure

With the lower step's up shifter and the redrawn core in the receiver, the start-up testbench stopped at ff_hot in the clean-clone run of commit 2ccf7d2: "Timestep too small; time = 9.74881e-07" with the trouble in the bias block's diode `xqcbd` of the VCB multiplier, while VCC was near the end of its ramp and VDDL half way up. `signoff sim signoff/neebal.toml startup --corner ff_hot` on the same commit repeated it. The other four corners ran.

## Cause

The trapezoidal rule met a step that it could not converge, in a device that carries almost no current before the multiplier turns on, a known weakness of the kit's HBT models at low current. Nothing in the circuit's start-up changed: the other corners settle as before.

## Fix

The testbench integrates with gear, as the block testbenches of the comparator and the level shifters do. It also prints when each of its three signals last left 1% of its final value. On copies of commit c896256 at tt, the trapezoidal rule and gear give the same output common mode (0.99 us) and VCC current (1.10 us), but the VDDL current, whose final value is 1.56 nA of leakage, last leaves its 1% band (16 pA) at 2.001 us with the trapezoidal rule and at 1.502 us with gear. That band is below the size of the glitches that the clock's bridges leave on VDDL at each edge, so the row's figure follows the integration method there, and both lie far inside the 10 us limit. With gear, ff_hot settles at 1.501 us.
