RTL_SOURCES := rtl/neebal_cal.sv rtl/neebal_cal_cosim.sv
DUAL_SOURCES := rtl/neebal_cal.sv rtl/neebal_dual_cal.sv rtl/neebal_dual_cal_cosim.sv
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v

.PHONY: rtl

rtl: build/rtl/neebal_cal.vvp build/rtl/neebal_dual_cal.vvp

# build with the Icarus release that ngspice's ivlng was linked against, because vvp refuses an image from another release
# the kit's cell models make Icarus print about a hundred "sorry: ifnone" lines, so its messages go to a log,
# which is shown in full when the compile fails
build/rtl/neebal_cal.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	@iverilog -g2012 -Wall -Wno-timescale -s neebal_cal_cosim -o $@ $(RTL_SOURCES) $(CELL_MODELS) \
	  > $(@D)/iverilog.log 2>&1 || { cat $(@D)/iverilog.log; rm -f $@; exit 1; }
	@echo "rtl: built $@; the compiler's messages are in $(@D)/iverilog.log"

# the two channels' logic for neebal_dual, built in the same way
build/rtl/neebal_dual_cal.vvp: $(DUAL_SOURCES)
	@mkdir -p $(@D)
	@iverilog -g2012 -Wall -Wno-timescale -s neebal_dual_cal_cosim -o $@ $(DUAL_SOURCES) $(CELL_MODELS) \
	  > $(@D)/iverilog_dual.log 2>&1 || { cat $(@D)/iverilog_dual.log; rm -f $@; exit 1; }
	@echo "rtl: built $@; the compiler's messages are in $(@D)/iverilog_dual.log"
