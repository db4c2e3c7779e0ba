LAYOUT_BUILD := build/layout
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.py)))
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout

layout: $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .gds,$(filter-out plot_layout,$(LAYOUT_CELLS))))

# the kit's pcells load only in the klayout python, one at a time
$(LAYOUT_BUILD)/%.gds: layout/%.py
	@mkdir -p $(LAYOUT_BUILD)
	$(PYTHON_EXE) layout/$*.py $@
