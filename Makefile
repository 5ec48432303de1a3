# ------------------------------------------------------------------------------
# Makefile   build, test and sign off the plumb-delay library
# ------------------------------------------------------------------------------

PYTHON ?= .venv/bin/python
BUILD  := build

FLEX_CELLS := pd_inv_1 pd_tap_1 pd_fill_1
CELLS      := $(FLEX_CELLS)

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/plumb_site.lef

SOURCES := $(wildcard plumbdelay/*.py plumbdelay/*/*.py)

.PHONY: all cells views signoff test unit clean
all: views

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

cells: $(GDS)

$(BUILD)/gds/%.gds: cells/%.toml $(SOURCES)
	$(PYTHON) -m plumbdelay.cells.flexcell $< --out $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

views: $(LEF)

$(BUILD)/lef/plumb_site.lef: plumbdelay/template.py plumbdelay/views/lef.py
	$(PYTHON) -m plumbdelay.views.lef --site $@

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/%.v cells/%.toml $(SOURCES)
	$(PYTHON) -m plumbdelay.views.lef --cell $* --gds $< --verilog cells/$*.v \
	    --function $$(sed -n 's/^function *= *"\(.*\)".*/\1/p' cells/$*.toml) --out $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

test: unit views

signoff: views
	signoff run signoff/plumb.toml

clean:
	rm -rf $(BUILD)
