.PHONY: dual-corners

# the dual calibration where CI does not run it: (+60, -60) uA at the four corners that CI leaves out, then the pairs
# (-60, +7.5) and (+7.5, +60) uA at tt side by side, two runs at a time throughout
# DUAL_FLAGS=--schematic runs them on the schematics in place of the drawn blocks' extractions
DUAL_OUT ?= build/dual-corners
DUAL_FLAGS ?=
DUAL_SIM = $(SIGNOFF) sim signoff/neebal_dual.toml dual_calibration --samples 0 $(DUAL_FLAGS)

# a failed or missed run does not stop the others; the summary fails on any run without its figures
# and on any figure over its limit
dual-corners: rtl layout
	@rm -rf $(DUAL_OUT) && mkdir -p $(DUAL_OUT)
	-@$(DUAL_SIM) --corner ss_hot,ss_cold,ff_cold,ff_hot --at imbalance_a_ua=60 --at imbalance_b_ua=-60 -j 2 \
	  --out $(DUAL_OUT)/corners 2>&1 | tee $(DUAL_OUT)/corners.txt
	-@$(DUAL_SIM) --corner tt --at imbalance_a_ua=-60 --at imbalance_b_ua=7.5 -j 1 \
	  --out $(DUAL_OUT)/minus60_plus7.5 > $(DUAL_OUT)/minus60_plus7.5.txt 2>&1 & \
	$(DUAL_SIM) --corner tt --at imbalance_a_ua=7.5 --at imbalance_b_ua=60 -j 1 \
	  --out $(DUAL_OUT)/plus7.5_plus60 > $(DUAL_OUT)/plus7.5_plus60.txt 2>&1; \
	wait; cat $(DUAL_OUT)/minus60_plus7.5.txt $(DUAL_OUT)/plus7.5_plus60.txt
	@tclsh benches/dual_corners.tcl $(DUAL_OUT) 6 "$(DUAL_FLAGS)"
