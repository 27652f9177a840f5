RTL_SOURCES := rtl/neebal_cal.sv rtl/neebal_cal_cosim.sv

.PHONY: rtl logic-test

rtl: build/rtl/neebal_cal.vvp

# build with the Icarus release that ngspice's ivlng was linked against, because vvp refuses an image from another release
build/rtl/neebal_cal.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s neebal_cal_cosim -o $@ $(RTL_SOURCES)

logic-test:
	tclsh tests/logic/run.tcl
