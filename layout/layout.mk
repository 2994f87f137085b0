# The unit array's layout: the kit's device cells from KLayout's PCells, then the array around them (gdstk).
#   make layout        build/layout/gemsa_array.gds, which signoff/gemsa_array.toml checks
#   make layout-plot   doc/gemsa_array.png from that GDS (committed)

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_DIR := build/layout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-plot

layout: $(LAYOUT_DIR)/gemsa_array.gds

$(LAYOUT_DIR)/gemsa_units.gds: layout/pcells.py
	@mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON_EXE) layout/pcells.py $@

$(LAYOUT_DIR)/gemsa_array.gds: layout/gemsa_array.py $(LAYOUT_DIR)/gemsa_units.gds
	$(PYTHON) layout/gemsa_array.py $(LAYOUT_DIR)/gemsa_units.gds $@

layout-plot: $(LAYOUT_DIR)/gemsa_array.gds
	$(PYTHON_EXE) tools/plot_layout.py $< doc/gemsa_array.png
