.PHONY: orders

# supply orders and dips at +60 uA, VCC rejection and the load's common-mode limit, outside CI
# ORDERS_FLAGS=--schematic runs them on the core's schematic in place of its extraction
# 1 IBIAS first, 2 VDDL first, 3 VCC over 100 us, 4 VCC dip to 2.0 V, 5 VCC to 0 V and back,
# 6 VDDL and IBIAS both ahead of VCC
ORDERS := 1,2,3,4,5,6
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
