RTL_SOURCES := rtl/neebal_cal.sv rtl/neebal_cal_cosim.sv
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v

.PHONY: rtl

rtl: build/rtl/neebal_cal.vvp

# build with the Icarus release that ngspice's ivlng was linked against, because vvp refuses an image from another release
build/rtl/neebal_cal.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s neebal_cal_cosim -o $@ $(RTL_SOURCES) $(CELL_MODELS)
