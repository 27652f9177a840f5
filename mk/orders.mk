.PHONY: orders

# supply orders and dips at +60 uA, VCC rejection and the load's common-mode limit, outside CI
# ORDERS_FLAGS=--schematic runs them on the core's schematic in place of its extraction
ORDERS := ibias_first,vddl_first,slow_ramp,dip,dropout
ORDERS_CORNERS ?= tt
ORDERS_JOBS ?= 2
ORDERS_FLAGS ?=
ORDERS_OUT ?= build/orders

orders: rtl layout
	@mkdir -p $(ORDERS_OUT)
	@set -o pipefail; \
	$(SIGNOFF) sim signoff/neebal.toml orders --corner $(ORDERS_CORNERS) --at order=$(ORDERS) \
	  -j $(ORDERS_JOBS) $(ORDERS_FLAGS) --out $(ORDERS_OUT)/orders | tee $(ORDERS_OUT)/orders.txt && \
	$(SIGNOFF) sim signoff/neebal.toml supply_rejection load_common_mode --corner $(ORDERS_CORNERS) \
	  -j $(ORDERS_JOBS) $(ORDERS_FLAGS) --out $(ORDERS_OUT)/decks | tee $(ORDERS_OUT)/decks.txt
