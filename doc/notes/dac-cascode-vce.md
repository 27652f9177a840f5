# DAC fixed-source copy near the VCE limit

The signoff run of commit 34909a9 met the vce row at every corner, but with 1.4966 V against 1.5 V at ff_cold. The highest VCE was in the DAC's fixed-source copy (`xdac.xqfix0`) while the DAC was off. With EN low the copy carries no current, so its collector floats up to wherever the NMOS cascode above it stops conducting. The cascode's gate sat two VBE up, near 1.7 V at ff_cold.

The cascode's gate was lowered to one VBE plus about 0.55 V and the cascode made five times wider, which took the calibration run at ff_cold and +7.5 uA to a highest VCE of 1.33 V with the 125 mV units. That gate line has since become a replica of the copy's base (see the note on the fixed-source copy in saturation), and with EN low two small NMOS devices now ground the gate and `cfix`, so the copy sees no voltage while the DAC is off.

With the units of 188 mV, `signoff sim signoff/neebal.toml dac_dacn` at the five corners on commit 871e245 (DAC extracted, bias block on its schematic) gives the copy's collector 0.76 to 0.96 V with EN high and under 10 uV with EN low. The copy's VCE is therefore well below the vce row's 1.5 V in both states.
