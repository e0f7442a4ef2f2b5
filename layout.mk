# Drawn layouts: GDS from the Magic scripts, and the committed PNGs

MAGIC       ?= magic
PYTHON_EXE  ?= python3
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR  := build/layout

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/cap_array.gds $(LAYOUT_DIR)/comparator.gds

$(LAYOUT_DIR)/cap_array.gds: layout/cap_array.tcl layout/paint.tcl
	@mkdir -p $(LAYOUT_DIR)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/cap_array.tcl > $(LAYOUT_DIR)/cap_array.log 2>&1 </dev/null
	@grep -q '^cap_array: 1122 sites' $(LAYOUT_DIR)/cap_array.log || { tail -n 20 $(LAYOUT_DIR)/cap_array.log; exit 1; }

$(LAYOUT_DIR)/comparator.gds: layout/comparator.tcl layout/paint.tcl
	@mkdir -p $(LAYOUT_DIR)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl > $(LAYOUT_DIR)/comparator.log 2>&1 </dev/null
	@grep -q '^comparator: .* um x .* um' $(LAYOUT_DIR)/comparator.log || { tail -n 20 $(LAYOUT_DIR)/comparator.log; exit 1; }

# doc/cap_array.png and doc/comparator.png are committed; this target regenerates them from the
# built GDS
layout-png: $(LAYOUT_DIR)/cap_array.gds $(LAYOUT_DIR)/comparator.gds
	$(PYTHON_EXE) layout/render.py $(LAYOUT_DIR)/cap_array.gds doc/cap_array.png
	$(PYTHON_EXE) layout/render.py $(LAYOUT_DIR)/comparator.gds doc/comparator.png 800
