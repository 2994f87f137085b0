# Unit array layout, the kit's PCells from KLayout and the array around them from gdstk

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
