# IBIAS split

neebal_dual has one IBIAS pin for both channels. The split (`cells/split.spice`) sinks the pin's 100 uA in an NMOS diode, copies it in two NMOS mirrors, and turns each copy round in a PMOS mirror on that channel's own VCC, whose output feeds the channel's bias block. The pin and each bias block's diode both sink current, so the turnaround is needed. The pin diode returns to channel A's VSS. Every MOS has 0.25 V of rppd under its source, as in the bias block, so the resistors' match, and not the thresholds', sets most of the ratio. A split error e scales that channel's DAC and moves both ends of its range by about 64.8 e uA.

| Devices | Size | Role |
|---|---|---|
| xmn0 | sg13_hv_nmos 80/8, 8 fingers, over rppd 4 by 38 um | pin diode |
| xmna, xmnb | as xmn0 | one mirror a channel |
| xmpa0, xmpb0 | sg13_hv_pmos 80/2, 8 fingers, over rppd 4 by 38 um | turnaround diodes |
| xmpa1, xmpb1 | as xmpa0 | outputs into IBA and IBB |
| xrd0, xrda, xrdb | rppd 4 by 50 um, 0.3 V at 100 uA and tt | between each diode's gate and its drain |

## Drain voltages

The first cut had xmn0's own size (40/4) in the NMOS mirror, the same 80/2 turnarounds and no drain resistors. Its split testbench, `signoff sim signoff/neebal_dual.toml split --corner C` on commit a1abab9's testbench with the first cut's cell (schematic), gave each channel -0.28% at tt, -0.70% at ss_hot and -0.64% at ss_cold, against the 0.5% of the row split_error.

The cause is the mirrors' drain voltages. The pin diode's drain is its gate, at VGS plus 0.25 V, and each PMOS output drives a bias diode of the same form, so both sit near one level. The NMOS mirrors' drains and the turnaround diodes' drains are instead the turnaround's gate, at VCC less 0.25 V and the PMOS's VSG. At ss_hot the pin stood 0.60 V above the turnaround's gate, which left -0.52% in the NMOS mirror and -0.18% in the PMOS mirror. At tt the difference is 0.30 V, and at both ff corners the two levels meet, because VCC is 0.25 V higher and both VGS are lower. A cascode does not fit under 2.375 V with the pin at 1.46 V.

An rppd between each diode's gate and its drain moves the diode's drain by 0.3 V toward its mirror's, with the diodes still saturated, because 0.3 V stays under both threshold voltages. The difference that is left then runs from about +0.3 V at ss to -0.3 V at ff, centred over VCC's range, and the NMOS devices at 80/8 pull half as much for each volt. The variants below were taken at the five corners on a copy of the same testbench. The last two lines differ by little, and 160/4 turnarounds take four times their area, so the split keeps 80/2. The cell itself, in `signoff run signoff/neebal_dual.toml --only spec,faults -j 2` on commit 196fdc4, gave +0.018% at tt, -0.263% at ss_hot, -0.230% at ss_cold, +0.198% at ff_cold and +0.234% at ff_hot, the same for both channels, so the row split_error reads 0.263% against 0.5%.

| Variant | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| first cut | -0.28% | -0.70% | -0.64% | +0.00% | +0.03% |
| NMOS 80/8 | -0.18% | -0.46% | -0.41% | +0.00% | +0.02% |
| drain rppd 4 by 45 um | -0.01% | -0.43% | -0.38% | +0.27% | +0.31% |
| NMOS 80/8, drain rppd 4 by 45 um | -0.00% | -0.28% | -0.25% | +0.17% | +0.21% |
| NMOS 80/8, drain rppd 4 by 50 um (the cell) | +0.02% | -0.26% | -0.23% | +0.20% | +0.23% |
| as above, PMOS 160/4 | +0.01% | -0.25% | -0.21% | +0.17% | +0.20% |

## Spread

`make mismatch` runs the split testbench with 30 fixed-seed samples at tt (`signoff sim signoff/neebal_dual.toml split --corner tt --samples 30`). On commit 9c092d9 it gave channel A 0.241% sigma and channel B 0.230%, 0.234% sigma about a mean of -0.014% for the 60 values together, and 0.46% at most in any one sample. The first cut spread 0.231% sigma in a copy of the testbench with the same seeds, so the drain resistors and the longer NMOS leave the spread where it was. The kit draws mismatch device by device in netlist order, so the two sets are not the same draws.

`benches/dac/budget.tcl` adds the split's spread to the range budget of each channel, one draw a channel, with each end of the range moved by e times that end's own current. With `make mismatch`'s other two testbenches run on the same commit (the core, DAC and output stage extracted, the output stage with its wiring resistance):

| End of range | Step | Margin | Split's sigma | 3 sigma of offset, DAC and split | Left | Left, one channel |
|---|---|---|---|---|---|---|
| +60 uA | STEP low | 4.43 uA | 0.15 uA | 3.18 uA | 1.25 uA | 1.29 uA |
| -60 uA | STEP low | 5.08 uA | 0.15 uA | 2.74 uA | 2.34 uA | 2.39 uA |
| +60 uA | STEP high | 4.21 uA | 0.15 uA | 5.36 uA | -1.15 uA | -1.12 uA |
| -60 uA | STEP high | 5.30 uA | 0.15 uA | 5.11 uA | 0.19 uA | 0.22 uA |

The split takes 0.04 to 0.05 uA of each margin at 3 sigma. Its fixed error at the worst corner, -0.26% at ss_hot, would take another 0.17 uA, which this budget at tt does not hold. With STEP high the range was already short at +60 uA for one channel, and the split does not change that.

## Planted fault

`tests/faults/split_output_finger.patch` draws channel B's output PMOS with nine fingers of 10 um where its diode has eight. In the same run the fault raised channel B's current by 3.8 to 5.2% over the five corners, and the row split_error caught it at every corner.
