KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: layout layout-picture wiring

layout: build/gds/core.gds build/gds/dac.gds build/gds/output_stage.gds

build/gds/core.gds: layout/core.py layout/draw.py
	klayout -zz -r layout/core.py

build/gds/dac.gds: layout/dac.py layout/draw.py
	klayout -zz -r layout/dac.py

build/gds/output_stage.gds: layout/output_stage.py layout/draw.py
	klayout -zz -r layout/output_stage.py

# the pictures in doc/ are committed; remake them after the layout changes
layout-picture: build/gds/core.gds build/gds/dac.gds build/gds/output_stage.gds
	klayout -zz -rd gds=build/gds/core.gds -rd png=doc/core-layout.png -rd height=360 -r layout/picture.py
	klayout -zz -rd gds=build/gds/dac.gds -rd png=doc/dac-layout.png -rd width=800 -r layout/picture.py
	klayout -zz -rd gds=build/gds/output_stage.gds -rd png=doc/output-stage-layout.png -rd width=800 -r layout/picture.py

# wiring resistance of each output from the resistive extraction of the output stage
wiring: build/gds/output_stage.gds
	$(SIGNOFF) extract signoff/output_stage.toml output_stage
	tclsh layout/wiring.tcl build/extracted/output_stage.spice
