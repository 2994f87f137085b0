# Block layouts: the kit's PCells from KLayout (layout/pcells.py reads each script's DEVICES table), the block
# around them from gdstk

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_DIR := build/layout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# Every block script in layout/ (gemsa_NAME.py)
BLOCKS     := $(sort $(basename $(notdir $(wildcard layout/gemsa_*.py))))

.PHONY: layout layout-plot
.SECONDARY: $(BLOCKS:%=$(LAYOUT_DIR)/%_devices.gds)

layout: $(BLOCKS:%=$(LAYOUT_DIR)/%.gds)

$(LAYOUT_DIR)/%_devices.gds: layout/%.py layout/pcells.py
	@mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON_EXE) layout/pcells.py $< $@

$(LAYOUT_DIR)/%.gds: layout/%.py layout/draw.py $(LAYOUT_DIR)/%_devices.gds
	$(PYTHON) $< $(LAYOUT_DIR)/$*_devices.gds $@

layout-plot: $(BLOCKS:%=$(LAYOUT_DIR)/%.gds)
	for block in $(BLOCKS); do $(PYTHON_EXE) tools/plot_layout.py $(LAYOUT_DIR)/$$block.gds doc/$$block.png || exit 1; done
