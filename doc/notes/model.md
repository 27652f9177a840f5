# Real-number model

`model/neebal_model.sv` is the receiver as the calibration and the long records see it. The net input current is the photocurrent plus the DAC's current, the receiver's own input offset and a white noise current. The output is a tanh limit of the transimpedance times that current, followed by a two-pole response, and the comparator decides on the output against its own offset at the pins. The DAC's current is the fixed source less the weights of the set bits and the half step, and nothing while EN is low. Every parameter is read from a file that `benches/model.tcl` writes at one corner. A bench may load another file, or edit the parameters in place and raise `plant_changed`.

| Parameter | Block run in the model testbench |
|---|---|
| transimpedance, natural frequency, quality | core and output stage with the bias block, photodiode model, pads and load, AC from 1 kHz to 20 GHz |
| saturation | the same chain, DC sweep of the input from -150 to +150 uA |
| noise density | the noise testbench at CODE 64, its integrated figure over 1 to 800 MHz divided by the root of the band |
| input offset | the offset testbench, DAC disabled, negated null current |
| fixed source, seven weights, half step | bias block and DAC into a source at the input's own level, all bits low, each bit alone, then HALF |
| comparator offset | the comparator's offset testbench |

The transimpedance is the chain's magnitude at 10 MHz. The natural frequency is where its phase has fallen 90 degrees below its value at 10 MHz, and the quality factor is the magnitude there over the 10 MHz value. The saturation voltage makes the tanh compress by 1 dB at the mean of the two input currents at which the transistor sweep compresses by 1 dB. At tt these are 57.9 uA out of IN and 51.8 uA into it, so the model, which is symmetric, is 3 uA optimistic on one side and pessimistic on the other.

The poles are stepped exactly for an input held over each step, with the matrix exponential of the second-order system worked out once when the parameters are loaded. A first version stepped them with semi-implicit Euler at 10 ps. That update turns unstable once the step exceeds about 0.8 / (2 pi f0), some 45 ps at ff_cold's 2.9 GHz, and at 10 ps the calibration record (129 searches of about 12 us) would take some 155 million steps, over 15 minutes at the rate that Icarus reached on the tone testbench. The exact update is stable at any step, so the calibration records run at 0.5 ns and the fringe record at 20 ps, and the DAC current is recomputed only when CODE, HALF or EN change.

The model started its integration before the testbench had loaded any parameters, so its state became NaN (a tanh over a zero saturation) and stayed there, and every decision read low. The integration now waits until a parameter file has been read.

Not modelled: the DAC's settling through R_inj and C_byp (about 70 ns, against the 500 ns between a trial and its decision), the comparator's decision time and kickback, noise other than white at the input (the density rises below 10 MHz, see the datasheet's noise curve), and any dependence of the offsets on the code.

## Agreement

`make model-parameters` on commit 91c01ee, which runs `signoff sim signoff/neebal.toml model` at each of the five corners (extracted core, schematic elsewhere), gave the model's transimpedance at 10 MHz within 0.0007 dB of the whole receiver's at every corner. The chain and the receiver differ only by the DAC, the comparator and the level shifters on their nodes, which barely load them at 10 MHz. The planted fault that biases the output stage from the DAC's line moves the receiver by 6.2 dB and not the chain, and the model row catches it.
