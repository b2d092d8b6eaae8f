# Included from the top Makefile, after its default goal is set.
LAYOUT_DEFAULT_GOAL := $(.DEFAULT_GOAL)

KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
LAYOUT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-plot

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/pcells.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/core.py

# the picture is committed, so it is redrawn only on request
layout-plot: build/gds/core.gds layout/plot.py
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT) $(KLAYOUT) -zz -r layout/plot.py -rd gds=build/gds/core.gds \
		-rd props=$(LAYOUT_KLAYOUT)/tech/sg13g2.lyp -rd out=doc/core_layout.png -rd width=1100 -rd height=960

.DEFAULT_GOAL := $(LAYOUT_DEFAULT_GOAL)
