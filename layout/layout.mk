# ============================================================================
# layout.mk  Drawn devices and GDS of tia_input and postamp
# ============================================================================

MAGIC    ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plots

layout: build/gds/tia_input.gds build/gds/postamp.gds

# Magic reloads a cell that is already on disk, so the folder is cleared first
build/devices/tia_cg.gds: layout/devices.tcl
	rm -rf build/devices
	mkdir -p build/devices
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl > build/devices/magic.log 2>&1 \
		|| { cat build/devices/magic.log; exit 1; }

build/gds/tia_input.gds build/gds/postamp.gds &: layout/draw.py build/devices/tia_cg.gds
	$(PYTHON) layout/draw.py

# pictures for the documents, made with KLayout's Python
layout-plots: layout
	$(PYTHON_EXE) layout/plot.py
