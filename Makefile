# ------------------------------------------------------------------------------
# Makefile   build, test and sign off the plumb-delay library
# ------------------------------------------------------------------------------

VENV   := .venv
PYTHON ?= $(VENV)/bin/python
BUILD  := build

# pyenv's shims need HOME, so Python 3.11 is taken from its versions folder first
PYTHON311 ?= $(firstword $(wildcard $(or $(PYENV_ROOT),/root/.pyenv)/versions/3.11*/bin/python3.11) \
                         $(shell command -v python3.11))

FLEX_CELLS  := pd_inv_1 pd_tap_1 pd_fill_1
DELAY_CELLS := pd_dlys_1
CELLS       := $(FLEX_CELLS) $(DELAY_CELLS)

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/plumb_site.lef

SOURCES := $(wildcard plumbdelay/*.py plumbdelay/*/*.py)

KIT_CELLS  := sg13g2_inv_2 sg13g2_dlygate4sd1_1
EXTRACTED  := $(CELLS:%=$(BUILD)/extracted/%.spice) $(KIT_CELLS:%=$(BUILD)/extracted/%.spice)

CORNERS := tt ss
LIBS    := $(CORNERS:%=$(BUILD)/lib/plumb_%.lib)
MODELS  := $(CELLS:%=$(BUILD)/verilog/%.v)

STUDY := study/topology/a.toml study/topology/c2.toml study/topology/c3.toml \
         study/topology/e1.toml study/topology/e3.toml study/topology/e3r.toml \
         study/topology/e1_sweep.toml study/topology/e3_sweep.toml cells/pd_dlys_1.toml

MEMORY := study/memory/e3_10.toml study/memory/e3.toml study/memory/kit_sd1.toml study/memory/kit_sd3.toml \
          study/memory/degenerated_1.toml study/memory/degenerated_1n.toml study/memory/degenerated_3.toml \
          study/memory/degenerated_3_sweep.toml study/memory/degenerated_4i.toml study/memory/alternating_3.toml \
          study/memory/swapped.toml study/memory/decoupled_sweep.toml study/memory/bias.toml \
          study/memory/chosen.toml study/memory/chosen_sweep.toml

.PHONY: all venv cells views extract lib block bias stacked comb comb-extract loop loop-short picture decks study memory isolation signoff test unit built clean
all: views

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

# The stamp stands for the venv, because bin/python is a link into the
# interpreter and carries its time. An older stamp than the lock rebuilds it.
venv: $(VENV)/installed

$(VENV)/installed: requirements.lock
	@test -n "$(PYTHON311)" || { echo "make: no Python 3.11 found, set PYTHON311" >&2; exit 1; }
	$(PYTHON311) -c 'import sys; assert sys.version_info[:2] == (3, 11), sys.version'
	rm -rf $(VENV)
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.lock
	touch $@

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

cells: $(GDS)

$(FLEX_CELLS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: cells/%.toml $(SOURCES) | $(VENV)/installed
	$(PYTHON) -m plumbdelay.cells.flexcell $< --out $@

$(DELAY_CELLS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: cells/%.toml $(SOURCES) | $(VENV)/installed
	$(PYTHON) -m plumbdelay.cells.delaycell $< --out $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

views: $(LEF)

$(BUILD)/lef/plumb_site.lef: plumbdelay/template.py plumbdelay/views/lef.py | $(VENV)/installed
	$(PYTHON) -m plumbdelay.views.lef --site $@

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/%.v cells/%.toml $(SOURCES)
	$(PYTHON) -m plumbdelay.views.lef --cell $* --gds $< --verilog cells/$*.v \
	    --function $$(sed -n 's/^function *= *"\(.*\)".*/\1/p' cells/$*.toml) --out $@

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

# The netlists that signoff simulates, for the project's own benches and tests
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(CELLS:%=cells/%.spice)
	signoff extract signoff/plumb.toml $(CELLS) $(KIT_CELLS)

# ------------------------------------------------------------------------------
# Liberty and timed Verilog
# ------------------------------------------------------------------------------

# One ngspice process for each cell and corner, as many at once as there are
# cores. The Verilog models carry the typical corner's delays.
lib: $(LIBS) $(MODELS)

$(LIBS) &: cells/library.toml signoff/plumb.limits.toml $(EXTRACTED) $(LEF) $(SOURCES) | $(VENV)/installed
	$(PYTHON) -m plumbdelay.characterise cells/library.toml --out $(BUILD)/lib

$(BUILD)/verilog/%.v: cells/%.v $(BUILD)/lib/plumb_tt.lib cells/library.toml $(SOURCES)
	$(PYTHON) -m plumbdelay.views.verilog --cell $* --model cells/$*.v \
	    --liberty $(BUILD)/lib/plumb_tt.lib --out $@

# ------------------------------------------------------------------------------
# Delay-path block
# ------------------------------------------------------------------------------

# The OpenROAD flow places and routes block/ on the cells as now built. Its
# work folder is emptied first, because the flow skips steps whose odb exists.
BLOCK_WORK    := $(BUILD)/block/work
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/plumb_block/base
BLOCK_FINAL   := $(BUILD)/block/6_final.odb $(BUILD)/block/6_final.gds $(BUILD)/block/6_final.def
BLOCK_SOURCES := $(wildcard block/*.v block/*.sdc block/*.tcl block/*.mk block/platform/*)

block: $(BLOCK_FINAL)

$(BLOCK_FINAL) &: $(BLOCK_SOURCES) $(GDS) $(LEF) $(BUILD)/lib/plumb_tt.lib
	@test -n "$(FLOW_HOME)" || { echo "make: FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(BLOCK_WORK) $(BLOCK_FINAL)
	mkdir -p $(BLOCK_WORK)
	MAKEFLAGS= $(MAKE) --no-print-directory -C $(FLOW_HOME) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
	    PLUMB_BUILD=$(CURDIR)/$(BUILD) PLUMB_CELLS="$(CELLS)" \
	    NUM_CORES=$$(nproc) > $(BUILD)/block/flow.log 2>&1 \
	    || { tail -30 $(BUILD)/block/flow.log >&2; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def $(BUILD)/block/

# The picture in doc/ is committed, so this target is not part of CI.
picture: $(BLOCK_FINAL) | $(VENV)/installed
	$(PYTHON) -m plumbdelay.views.picture $(BUILD)/block/6_final.gds --out doc/block.png

# Each bias net joins only its port and its own delay cells' VBN pins.
bias: $(BLOCK_FINAL) | $(VENV)/installed
	$(PYTHON) -m plumbdelay.block.bias_nets --odb $(BUILD)/block/6_final.odb \
	    --netlist block/plumb_block.v --port VBN_CLK --port VBN_DATA \
	    --report $(BUILD)/block/bias_nets.txt

# ------------------------------------------------------------------------------
# Delay-cell decks and study
# ------------------------------------------------------------------------------

# The decks are committed; this target writes them again from their generator.
decks: venv
	$(PYTHON) -m plumbdelay.delay.decks --cell pd_dlys_1 --out benches

# About 30 minutes on 8 cores each, so neither is part of CI.
study: venv
	$(PYTHON) -m plumbdelay.delay.study $(STUDY) --fine pd_dlys_1 --title "Delay-cell topology study" \
	    --report runs/study_topology.md

memory: venv
	$(PYTHON) -m plumbdelay.delay.study $(MEMORY) --fine D3n --title "Delay-cell memory study" \
	    --report runs/study_memory.md

# ------------------------------------------------------------------------------
# Empty isolation
# ------------------------------------------------------------------------------

# pd_dlys_1's wells, rings and strap with no device, through the kit's DRC
# alone and beside every row cell in every flip. Not part of CI.
isolation: cells views
	$(PYTHON) -m plumbdelay.cells.delaycell cells/pd_dlys_1.toml --empty --out $(BUILD)/isolation/pd_dlys_1_iso.gds
	$(PYTHON) -m plumbdelay.views.lef --cell pd_dlys_1_iso --gds $(BUILD)/isolation/pd_dlys_1_iso.gds \
	    --verilog study/isolation/pd_dlys_1_iso.v --out $(BUILD)/isolation/pd_dlys_1_iso.lef
	signoff run study/isolation/isolation.toml --only drc,abutment -v

# ------------------------------------------------------------------------------
# Delay cells in mirrored rows
# ------------------------------------------------------------------------------

# Each delay cell over and under a copy of itself across VDD and VSS, at every
# site offset and flip, through the kit's DRC. signoff's abutment check sets a
# cell over itself at the same x only.
stacked: cells | $(VENV)/installed
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) -m plumbdelay.cells.stacked $(DELAY_CELLS:%=--cell $(BUILD)/gds/%.gds) \
	    --fill $(BUILD)/gds/pd_fill_1.gds --out $(BUILD)/stacked --pdk-root $(PDK_ROOT)

# ------------------------------------------------------------------------------
# Comb resistor
# ------------------------------------------------------------------------------

# The solver's corner values against their specification rows. signoff takes
# no figure from the bench comb_corner, so this stands in for it.
comb: venv
	$(PYTHON) -m plumbdelay.comb.corner --limits signoff/plumb.limits.toml

# Test combs through signoff extract and the kit's two DRC decks, for the
# comb study. A violation on any comb fails it after the report is written.
# Its 54 s on two cores would take CI past its budget, so it is not part of
# CI, and the comb drawing's own tests stand in there.
comb-extract: venv
	$(PYTHON) -m plumbdelay.comb.lvs --out $(BUILD)/comb

# ------------------------------------------------------------------------------
# Sizing loop
# ------------------------------------------------------------------------------

# The full run writes runs/loop/pd_dlys_1.csv and the winner to
# cells/pd_dlys_1.toml, and takes about 100 minutes on 6 cores, so it is not
# part of CI. The short run evaluates the start alone, which takes the whole
# path from drawing to the winner's file, and keeps its log and winner in
# build/. A stopped full run continues with LOOP_RESUME=runs/loop/pd_dlys_1.csv.
LOOP_EVALUATIONS ?= 60
LOOP_SHORT       := 1
LOOP_RESUME      ?=

loop: extract
	$(PYTHON) -m plumbdelay.loop pd_dlys_1 --evaluations $(LOOP_EVALUATIONS) --seed 1 --jobs $(JOBS) \
	    $(if $(LOOP_RESUME),--resume $(LOOP_RESUME))

loop-short: extract
	$(PYTHON) -m plumbdelay.loop pd_dlys_1 --evaluations $(LOOP_SHORT) --seed 1 --jobs $(JOBS) \
	    --out $(BUILD)/loop/short --log $(BUILD)/loop/pd_dlys_1_short.csv --winner $(BUILD)/loop/pd_dlys_1_short.toml

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# One worker a core. Each test file goes whole to one worker, so that a
# module's simulated fixture runs once.
JOBS ?= $(shell nproc)

unit: venv
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile -m "not built" tests

built: extract lib block
	$(PYTHON) -m pytest -q -m built tests

test: unit views built bias stacked comb loop-short

signoff: views lib block
	signoff run signoff/plumb.toml

clean:
	rm -rf $(BUILD)
