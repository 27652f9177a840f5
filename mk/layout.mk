KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: layout layout-picture wiring

# the kit's PCell library writes some of its modules, preprocessed, to fixed names in TMPDIR and deletes
# them once loaded, so two KLayout runs that share a TMPDIR can break each other's library and leave
# no GDS (make -j, or any other KLayout run on the machine); each run gets a folder of its own
klayout_run = scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz $(1); status=$$?; rm -rf $$scratch; exit $$status

layout: build/gds/core.gds build/gds/dac.gds build/gds/output_stage.gds

build/gds/core.gds: layout/core.py layout/draw.py
	$(call klayout_run,-r layout/core.py)

build/gds/dac.gds: layout/dac.py layout/draw.py
	$(call klayout_run,-r layout/dac.py)

build/gds/output_stage.gds: layout/output_stage.py layout/draw.py
	$(call klayout_run,-r layout/output_stage.py)

# the pictures in doc/ are committed; remake them after the layout changes
layout-picture: build/gds/core.gds build/gds/dac.gds build/gds/output_stage.gds
	$(call klayout_run,-rd gds=build/gds/core.gds -rd png=doc/core-layout.png -rd height=360 -r layout/picture.py)
	$(call klayout_run,-rd gds=build/gds/dac.gds -rd png=doc/dac-layout.png -rd width=800 -r layout/picture.py)
	$(call klayout_run,-rd gds=build/gds/output_stage.gds -rd png=doc/output-stage-layout.png -rd width=800 -r layout/picture.py)

# wiring resistance of each output from the resistive extraction of the output stage
wiring: build/gds/output_stage.gds
	$(SIGNOFF) extract signoff/output_stage.toml output_stage
	tclsh layout/wiring.tcl build/extracted/output_stage.spice
