.PHONY: mismatch

# the receiver's offset and the dac's range with 30 fixed-seed mismatch samples at typical, then their budget
MISMATCH_BENCHES := offset_input dac_range
mismatch: layout
	@mkdir -p build/mismatch
	@set -o pipefail; for bench in $(MISMATCH_BENCHES); do \
	  $(SIGNOFF) sim signoff/neebal.toml $$bench --corner tt --samples 30 -j 3 \
	    --out build/mismatch/$$bench | tee build/mismatch/$$bench.txt || exit 1; \
	done
	@tclsh benches/dac/budget.tcl | tee build/mismatch/budget.txt
