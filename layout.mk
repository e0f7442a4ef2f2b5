# Capacitor array layout: GDS from the Magic script, and the committed PNG

MAGIC       ?= magic
PYTHON_EXE  ?= python3
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR  := build/layout

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/cap_array.gds

$(LAYOUT_DIR)/cap_array.gds: layout/cap_array.tcl
	@mkdir -p $(LAYOUT_DIR)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/cap_array.tcl > $(LAYOUT_DIR)/cap_array.log 2>&1 </dev/null
	@grep -q '^cap_array: 952 sites' $(LAYOUT_DIR)/cap_array.log || { tail -n 20 $(LAYOUT_DIR)/cap_array.log; exit 1; }

# doc/cap_array.png is committed; this target regenerates it from the built GDS
layout-png: $(LAYOUT_DIR)/cap_array.gds
	$(PYTHON_EXE) layout/render.py $< doc/cap_array.png
