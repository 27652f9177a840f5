SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: all sim check test signoff pending blocks clean

all: rtl

include $(sort $(wildcard mk/*.mk))

# the whole receiver at typical: power-up, search under +60 uA, then the fringe, and the same search with STEP high
sim: rtl layout
	$(SIGNOFF) sim signoff/neebal.toml calibration --corner tt --at imbalance_ua=60 --samples 0 -j 2

# block testbenches at typical, with 20 mismatch samples where matching matters
BLOCKS := dac_range dac_dacn comparator_offset comparator_delay comparator_input upshift downshift
blocks: layout
	@for bench in $(BLOCKS); do \
	  $(SIGNOFF) sim signoff/neebal.toml $$bench --corner tt || exit 1; \
	done
	$(SIGNOFF) sim signoff/neebal.toml dac_range comparator_offset --corner tt --samples 20

check: test signoff pending
	@tail -n 1 build/test-summary.txt

test: rtl
	@mkdir -p build
	@tclsh tests/summary.tcl "tclsh tests/all.tcl"

signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
