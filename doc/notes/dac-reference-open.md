# DAC reference not on its pin

The first AC run showed the DAC line at 0.24 V and the IBD pin at VCC, so no sink and no fixed source carried current, and the injection branch did nothing.

The reference devices' collectors and bases were on an internal net `vbd` that nothing connected to the IBD pin, where the bias block delivers 64 uA. The net was renamed to the port, so IBD now feeds the diode-connected reference directly. The DAC then gave 64 uA of source at code 0 and cancelled to within 0.1 uA at code 64 (block bench `dac_range`, tt, schematic).
