# Transimpedance 1.2 dB above the limit

The first complete AC run at tt gave 71.15 dBohm at 10 MHz against the specification's 70, with too little room for the corners. The stage gains were 3.14 kohm for the input stage, 2.58 for the gain stage and 0.446 for the output stage.

The input stage's open-loop gain was about 24, not the 36 of the plan. With four npn13G2 of Nx = 1, the kit's extrinsic emitter and base resistances (about 28 ohm and 108 ohm per instance) add 7 ohm to the 13 ohm of intrinsic emitter resistance at 2 mA. The gain stage lost gain the same way.

Q1 became four instances of Nx = 2, R_F rose to 4.0 kohm with R_B at 9.3 kohm to keep X at 1.22 V, and the gain-stage loads rose from 200 to 240 ohm. The AC bench then gave 73.8 dBohm, 1.34 GHz and 0.22 dB of peaking at tt on the schematic. The gain-stage load drop grows to 0.72 V when fully steered, which is still inside the follower and cascode VCE budget.
