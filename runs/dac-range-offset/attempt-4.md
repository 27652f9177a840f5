# Attempt 4: designed DAC gain, one unit, DACN loaded by R_inj

The DAC's gain is now set by a mirror ratio. IBD comes from its own mirror in the bias block, 21/16 of IBIAS, whose output and diode sit under PMOS cascodes that hold both at the same drain voltage, and xmn0, xmn1 and the new xmn2 carry 0.25 V of rppd degeneration. IBD is 131.25 uA by design and feeds a reference of sixteen units, so the step is 21/16 of 100 uA over 128 units, 1.0254 uA.

The reference, the fixed-source copy and bits 6 to 3 are now one unit, npn13G2 Nx=8 on rsil 0.5 um by 1160 um, at 8 uA with 125 mV across the resistor (100 mV before). Bits 2 to 0 and the half step keep their own devices at the same current density and emitter voltage. The fixed source's PMOS mirror is 96 um by 2 um with 1.5 kohm of rppd under each source, and the switches of bits 6 to 3 are as wide as their bit's share of the base current.

Every DAC testbench now loads DACN through R_inj into a node at the input's own level. `dac_range` prints the gain error about the design step and the margins at both ends.

    make mismatch

That target runs `signoff sim signoff/neebal.toml offset_input --corner tt --samples 30 -j 3` with the core extracted from its layout, the same for `dac_range` (bias and DAC, schematic), and then `tclsh benches/dac/budget.tcl` on both sets of samples. Both at tt with 30 fixed-seed samples.

| Figure | Mean | Sigma |
|---|---|---|
| offset_ua | -0.04 uA | 1.03 uA |
| code0_half_ua | 64.64 uA | 0.50 uA |
| code127_half_ua | -64.89 uA | 0.72 uA |
| step_ua | 1.0199 uA | 0.0065 uA |
| gain_error_pct, about 1.0254 uA | -0.53% | 0.63% |

| End of range | Margin | 3 sigma of offset and DAC | Left |
|---|---|---|---|
| +60 uA, code 127 | 4.85 uA | 3.77 uA | 1.08 uA |
| -60 uA, code 0 | 4.67 uA | 3.43 uA | 1.24 uA |

The gain error spans -2.42% to +1.36% at 3 sigma, inside 3%. Both ends of the range and the gain error are met.

A first run of the same target, with every bit switch still 2 um wide, gave 4.78 uA of margin at +60 uA (1.01 uA left) and a gain error of -0.59% mean and 0.63% sigma. The figures above are from the cells as committed.

The core is the same as in attempt 3, but its offset spreads 1.03 uA here against 0.92 uA there. The bias block is instantiated ahead of the core and now has more devices with mismatch, so each seed gives the core's devices other draws. The same 30 samples of `offset_input` with attempt 3's bias block in place gave -0.06 uA and 0.93 uA again.

## Nominal corners

`signoff sim signoff/neebal.toml dac_range --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, bias and DAC on the schematic.

| Corner | Mean step | Gain error | Code 0 with HALF | Code 127 with HALF | DACN at code 127 |
|---|---|---|---|---|---|
| tt | 1.0203 uA | -0.50% | 64.95 uA | -64.63 uA | 0.534 V |
| ss_cold | 1.0166 uA | -0.85% | 64.69 uA | -64.42 uA | 0.544 V |
| ss_hot | 1.0139 uA | -1.12% | 64.60 uA | -64.16 uA | 0.457 V |
| ff_cold | 1.0241 uA | -0.12% | 65.18 uA | -64.88 uA | 0.593 V |
| ff_hot | 1.0237 uA | -0.17% | 65.20 uA | -64.80 uA | 0.505 V |

The steps stay between 1.014 and 1.024 uA. The mean error below the design step is the base current of every unit, which the reference's diode gives up from IBD, and it grows as beta falls at ss_hot. Mismatch was run at tt only.
