# ----------------------------------------------------------------------
# layout.mk              Quantizer slice GDS and its plot
# ----------------------------------------------------------------------

LAYOUT_DIR := build/layout
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout: $(LAYOUT_DIR)/cicar_slice.gds

$(LAYOUT_DIR)/cicar_slice.gds: layout/cicar_slice.py
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON_EXE) layout/cicar_slice.py $@

layout-plot: $(LAYOUT_DIR)/cicar_slice.gds
	$(PYTHON_EXE) layout/plot_slice.py $< doc/slice_layout.png
