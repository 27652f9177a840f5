FLOW_WORK ?= $(CURDIR)/build/flow
FLOW_CORES ?= 1
FLOW_SOURCES := flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/cts.tcl rtl/neebal_cal.sv

.PHONY: flow

flow: $(FLOW_WORK)/flow.done

# the stock Makefile does not track its configuration, so a changed source restarts the flow in an
# empty folder. The flow runs from that folder, so that nothing is written into FLOW_HOME.
$(FLOW_WORK)/flow.done: $(FLOW_SOURCES)
	rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results)
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish
	touch $@

# the two searches of neebal_dual, in a folder of their own
FLOW_DUAL_WORK ?= $(CURDIR)/build/flow_dual
FLOW_DUAL_SOURCES := flow/config.mk flow/dual/config.mk flow/dual/constraint.sdc flow/tracks.tcl flow/cts.tcl \
  rtl/neebal_cal.sv rtl/neebal_dual_cal.sv

.PHONY: flow-dual

flow-dual: $(FLOW_DUAL_WORK)/flow.done

$(FLOW_DUAL_WORK)/flow.done: $(FLOW_DUAL_SOURCES)
	rm -rf $(addprefix $(FLOW_DUAL_WORK)/,logs objects reports results)
	mkdir -p $(FLOW_DUAL_WORK)
	cd $(FLOW_DUAL_WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/dual/config.mk WORK_HOME=$(FLOW_DUAL_WORK) NUM_CORES=$(FLOW_CORES) finish
	touch $@
