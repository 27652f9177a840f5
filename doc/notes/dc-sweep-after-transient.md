# DC sweep after a transient

A first version of the model testbench ran the 40 uA fringe transient of the chain and then, in the same ngspice session, the DC sweep for the limiter. The sweep read -0.105 V at zero input, where the operating point gives 13 uV, and the limiter's 1 dB points moved from 56.85 and 51.06 uA to 61.1 and 62.2 uA. Both input stages sat at X = 1.60 V against 1.27 V, the dummy included, which sees no signal. An operating point taken after the same sweep found 1.27 V again, and so did the sweep once the circuit was reset with ngspice's `reset` after the transient. A sweep started from the transient's last state therefore converged onto a second operating point of the input stages.

The chain deck now resets the circuit after its transient. Whether the input stage can hold that second state in a real power-up is not shown by these runs. The start-up row, a transient from the supplies' ramp, settles at the first one at every corner.

The runs were `signoff sim signoff/neebal.toml model --corner tt --schematic`, before the reset was added in commit 19280ae, and a probe deck of the chain with and without the transient and the reset, at tt on the schematic.
