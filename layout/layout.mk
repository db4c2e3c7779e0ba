LAYOUT_BUILD := build/layout
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.py)))
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-plots

layout: $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .gds,$(LAYOUT_CELLS)))

# pictures for the datasheet, committed with their generator doc/plot_layouts.py
layout-plots: layout
	$(PYTHON_EXE) doc/plot_layouts.py

# the kit's pcells load only in the klayout python, one at a time
$(LAYOUT_BUILD)/%.gds: layout/%.py
	@mkdir -p $(LAYOUT_BUILD)
	$(PYTHON_EXE) layout/$*.py $@
