.PHONY: mismatch

# the receiver's offset in both steps, the dac's range and the dual's ibias split with 30 fixed-seed
# mismatch samples at typical, then their budget, with the core, the dac and the output stage extracted
MISMATCH_JOBS ?= 3

mismatch: layout
	@mkdir -p build/mismatch
	@set -o pipefail; $(SIGNOFF) sim signoff/neebal.toml offset_input --corner tt --samples 30 -j $(MISMATCH_JOBS) \
	  --out build/mismatch/offset_input | tee build/mismatch/offset_input.txt
	@set -o pipefail; $(SIGNOFF) sim signoff/neebal.toml dac_range --corner tt --samples 30 -j $(MISMATCH_JOBS) \
	  --out build/mismatch/dac_range | tee build/mismatch/dac_range.txt
	@set -o pipefail; $(SIGNOFF) sim signoff/neebal_dual.toml split --corner tt --samples 30 -j $(MISMATCH_JOBS) \
	  --out build/mismatch/split | tee build/mismatch/split.txt
	@tclsh benches/dac/budget.tcl | tee build/mismatch/budget.txt
