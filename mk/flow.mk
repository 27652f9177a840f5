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
