# Gain pair above 1.5 V while IBIAS is absent

The first calibration run at tt and +60 uA gave a highest VCE of 1.61 V, in the gain pair's X side (`xcore.xgain.xq2a`). The calibration testbench starts IBIAS 0.6 us after VCC is up. In that window the gain-stage cascode line came from a resistor to VCC loaded by a current mirrored from IBIAS, so it sat at VCC, while the pair's tails were off and their emitters floated a little below X. The pair then saw most of VCC minus X.

The cascode line is now a resistor divider from VCC (3.3 kohm over 20 kohm), about VCC - 0.38 V whether IBIAS is present or not. The same run then gave 1.35 V, in the DAC's fixed-source copy, and the signoff run of commit a8d1e9f met the vce row at every corner with 1.44 V at most.
