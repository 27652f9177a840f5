# Replica tail above the thin-oxide rating while IBIAS is absent

The gain stage returns its pair's base current to INP through a replica, one pair device (`xqr`) whose tail `xmtr` mirrors IBG. `xmtr` is an sg13_lv_nmos, rated 1.2 V. While IBIAS is absent, which every power-up passes through because VCC comes first, IBG is at 0 and the tail is off. The replica's emitter then follows its base, which the PMOS diode `xmpd` holds about one threshold below VCC, so the tail's drain rose to 1.60 V at tt, 1.67 V at ff_cold and 1.76 V at ff_hot. With IBIAS present it sat at 0.86 V (tt) to 1.17 V (ff_hot), near the rating too. No testbench printed MOS voltages, so nothing caught it.

The tail now sits under a thick-oxide cascode, `xmcr` (sg13_hv_nmos, w = 20 um, l = 0.5 um, 4 fingers), between the replica's emitter and the tail. Its gate is on INP, the filtered dummy output, which the input stages set from VCC alone and which therefore stands before IBIAS. The cascode's source, the thin-oxide drain, follows INP less a threshold, about 0.3 V with IBIAS present and at most 0.76 V while IBIAS is absent. Over the gain stage's four thin-oxide devices the operating_point testbench now gives at most 0.70 V with IBIAS present and 1.03 V without it (the tails at ss_cold and -64 uA), and the calibration testbench at +60 uA gives 0.66 V at tt, ff_hot and ss_cold, all with the core on its schematic. The replica's emitter and so its VCE are unchanged, and the replica still carries one pair device's current. The receiver's offset at balance went from 1.36 mV to 0.65 mV at the output at tt, because the tail's drain voltage now lies closer to that of the pair's tails.

Two figures now cover thin-oxide stress. The operating_point testbench prints the highest VDS, VGS and VGD of the gain stage's thin-oxide devices at three net inputs, with IBIAS present and absent. The calibration testbench prints lv_max_v, the highest of the three over the whole run for every thin-oxide MOS of the analog blocks, and the row thin_oxide holds it to 1.32 V. The kit's logic cells are left out. The up shifters' input inverters, which switch between VSS and VDDL, are printed apart as shifter_lv_max_v, because their edges take them about 45 mV past VDDL and so past 1.32 V whenever VDDL is at its 1.32 V maximum.
