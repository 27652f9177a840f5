.PHONY: crossed

# every block's shortest bench at the crossed corners, outside CI; figures and misses go to build/crossed
# noise and calibration run at the codes and imbalances that the rows of crossed.toml name
CROSSED := benches/crossed/crossed.toml
CROSSED_CORNERS := ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs
CROSSED_BENCHES := dac_range comparator_offset comparator_delay comparator_input upshift downshift \
  ac stability noise power startup calibration
CROSSED_JOBS ?= 2
CROSSED_OUT ?= build/crossed

crossed: rtl layout
	@mkdir -p $(CROSSED_OUT)
	@status=0; \
	for bench in $(CROSSED_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSED) $$bench --corner $(CROSSED_CORNERS) --samples 0 -j $(CROSSED_JOBS) \
	    --out $(CROSSED_OUT)/$$bench > $(CROSSED_OUT)/$$bench.txt 2>&1 || status=1; \
	  cat $(CROSSED_OUT)/$$bench.txt; \
	done; \
	exit $$status
