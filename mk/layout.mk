KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: layout layout-picture

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/draw.py
	klayout -zz -r layout/core.py

# the picture in doc/ is committed; remake it after the layout changes
layout-picture: build/gds/core.gds
	klayout -zz -rd gds=build/gds/core.gds -rd png=doc/core-layout.png -r layout/picture.py
