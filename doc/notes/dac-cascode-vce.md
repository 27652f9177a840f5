# DAC fixed-source copy near the VCE limit

The signoff run of commit 34909a9 met the vce row at every corner, but with 1.4966 V against 1.5 V at ff_cold. The highest VCE was in the DAC's fixed-source copy (`xdac.xqfix0`) while the DAC was off. With EN low the copy carries no current, so its collector floats up to wherever the NMOS cascode above it stops conducting. The cascode's gate sat two VBE up, near 1.7 V at ff_cold.

The cascode's gate now sits one VBE plus about 0.55 V up, and the cascode is five times wider so that the copy keeps its VCE when on. An operating-point run of the DAC at all five corners (schematic) gives the copy's collector 0.37 to 0.60 V when on and 0.84 to 1.08 V when off, and the calibration run at ff_cold and +7.5 uA then gave a highest VCE of 1.33 V. The source at code 0 moved by less than 0.1 uA at tt.
