# Input cascode headroom

Q1 sits at one VBE (IN), its cascode's emitter at VCB less one VBE, and X at VBE (1 + R_F/R_B). The forward base-collector bias of Q1 is therefore IN + VBE - VCB, that of the cascode is VCB - X, and their sum, 2 VBE - X at equal densities, is fixed by the ratio R_F/R_B. VCB decides only how the two devices share it. A net input moves X by about 0.25 V for 64 uA through R_F and leaves Q1 where it is, so the cascode takes all of the swing and is worst at +64 uA, when X falls.

## Failure

In the first cut VCB came from a resistor from VCC to one diode, which held it near 1.40 V at every corner while VBE and X moved with temperature. At ff_hot the cascode was forward biased by 0.29 V at balance with 0.51 V VCE, and at +64 uA by 0.51 V with 0.30 V VCE, near saturation. At ss_cold the problem was Q1's, at 0.36 V forward at balance. With X at 1.445 VBE the sum was 0.44 to 0.50 V, so no fixed VCB could keep both devices under 0.25 V at every corner.

## Fix

R_B is now 7.4 kohm against R_F's 4.0 kohm (typical), which puts X at about 1.55 VBE and the sum near 0.40 V. R_C fell to 560 ohm to keep Q1 at about 2 mA with the higher X. VCB comes from a VBE multiplier in the bias cell at about 1.78 VBE, so both junctions track VBE. It is fed from VCC through a resistor and needs no IBIAS. A diode-connected npn13G2 sits in series with the multiplier's collector, because VCB reaches 1.52 V at ss_cold and the multiplier alone would see it as VCE.

The cost is the gain pair's headroom, because X, and the pair's input with it, is about 0.08 V higher. At ss_cold and -64 uA the pair's X side is forward biased by 0.47 V, against 0.38 V in the first cut. The output still has the sign of the net input there.

## Results

`benches/blocks/operating_point.sp` builds the receiver as the AC testbench does, at code 64 with the DAC on, and prints operating points at balance and at 64 uA net out of and into IN. Each figure is the worse of the signal and the dummy stages. The table is from `signoff sim signoff/neebal.toml operating_point --corner CORNER` on the schematic, with the gain pair at eight instances a side.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Q1 forward base-collector, balance (V) | 0.210 | 0.202 | 0.216 | 0.212 | 0.201 |
| Q1 forward base-collector, +64 uA (V) | 0.229 | 0.227 | 0.238 | 0.227 | 0.218 |
| cascode forward base-collector, balance (V) | 0.187 | 0.162 | 0.192 | 0.201 | 0.176 |
| cascode forward base-collector, +64 uA (V) | 0.427 | 0.421 | 0.453 | 0.419 | 0.395 |
| cascode VCE, balance (V) | 0.660 | 0.640 | 0.685 | 0.672 | 0.622 |
| cascode VCE, +64 uA (V) | 0.431 | 0.395 | 0.436 | 0.463 | 0.413 |
| gain pair forward base-collector, -64 uA (V) | 0.243 | 0.297 | 0.470 | 0.165 | -0.031 |
| output at -64 uA (mV) | -305 | -294 | -320 | -304 | -279 |
| output at +64 uA (mV) | 288 | 280 | 297 | 288 | 268 |
| DAC fixed-source copy VCE (V) | 0.739 | 0.591 | 0.700 | 0.850 | 0.748 |
| DAC fixed-source copy forward base-collector (V) | -0.073 | 0.000 | 0.023 | -0.139 | -0.173 |

At -64 uA both input-stage figures equal those at balance, because the dummy stage then has the larger bias. The DAC figures probe `xdac.xqfix0` and its collector `xdac.cfix`, and the net input does not move them.

A transient of the same circuit, with VCC ramped from zero in 2 us and IBIAS started at 3 us, gave at most 0.84 V collector-emitter on Q1, the cascodes and the VCB multiplier at every corner (the VCB diode at ss_cold). The calibration testbench at ss_cold and -60 uA, without mismatch samples, gave a highest VCE of 1.357 V (in an output follower), a residual of 0.043 uA and a final code of 4. It was not run at the other corners or imbalances.
