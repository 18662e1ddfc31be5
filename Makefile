# alder-slice: views, unit tests and sign-off
PYTHON ?= python3.11
VENV := build/venv
HDL21 := build/venv-hdl21
CELLS := alder_tap_1 alder_endcap_1 alder_dff_1 alder_div3w_1 alder_div2_1 alder_fill_1 alder_fill_2 alder_fill_4

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/alder_site.lef
SPICE := $(CELLS:%=build/spice/%.spice)
EXTRACTED := $(addprefix build/extracted/,alder_dff_1.spice alder_div3w_1.spice alder_div2_1.spice)
LIBS := $(addprefix build/lib/,alder_tt.lib alder_ss.lib alder_ff.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
SOURCES := $(wildcard alder/*.py)
CHAR := $(wildcard alder/char/*.py)
PLATFORM_COPY := build/platform/ihp-sg13g2
BLOCK_DIR := build/blocks/slices
BLOCK := $(BLOCK_DIR)/results/ihp-sg13g2/slices/base/6_final.gds
REFDIV_DIR := build/blocks/refdiv
REFDIV := $(REFDIV_DIR)/results/ihp-sg13g2/refdiv/base/6_final.gds

.PHONY: all views extract models recheck block refdiv test unit signoff venvs commit-views commit-models clean
.DELETE_ON_ERROR:

all: signoff

views: $(GDS) $(LEF) $(SPICE)

venvs: $(VENV)/ready $(HDL21)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(HDL21)/ready: netlist/requirements.txt
	$(PYTHON) -m venv $(HDL21)
	$(HDL21)/bin/pip install --quiet --disable-pip-version-check -r netlist/requirements.txt
	touch $@

# LAYOUT AND ABSTRACTS
build/gds/%.gds: cells/%.stick $(SOURCES) $(VENV)/ready
	$(VENV)/bin/python -m alder.compile $< $@

build/lef/%.lef: cells/%.stick build/gds/%.gds $(SOURCES) $(VENV)/ready
	$(VENV)/bin/python -m alder.lef $< build/gds/$*.gds $@

build/lef/alder_site.lef: $(SOURCES) $(VENV)/ready
	$(VENV)/bin/python -m alder.lef --site $@

# SCHEMATICS
build/spice/%.spice: netlist/%.py netlist/devices.py netlist/write_spice.py $(HDL21)/ready
	$(HDL21)/bin/python -m netlist.write_spice build/spice $*

# EXTRACTION
# signoff extract writes the netlist that the sign-off simulates; the unit tests read it.
build/extracted/%.spice: build/gds/%.gds spice/%.spice signoff/alder.toml
	signoff extract signoff/alder.toml $*

extract: $(EXTRACTED) build/extracted/refdiv.spice

# CHARACTERISATION AND MODELS
# One run of alder.char writes the three corners, one ngspice process per cell and corner.
$(LIBS) &: $(EXTRACTED) $(CHAR) $(CELLS:%=lef/%.lef) signoff/alder.toml $(VENV)/ready
	$(VENV)/bin/python -m alder.char build/lib

$(VERILOG) &: build/lib/alder_tt.lib alder/verilog.py alder/liberty.py signoff/alder.toml $(VENV)/ready
	$(VENV)/bin/python -m alder.verilog build/lib/alder_tt.lib build/verilog --config signoff/alder.toml

models: $(LIBS) $(VERILOG)

# Constraints and pulse widths, which the sign-off does not simulate, run again in decks of their own
recheck: models
	$(VENV)/bin/python -m alder.char.recheck build/lib/alder_tt.lib

# The committed views are copies of the built ones; the [[rebuilt]] check compares them.
# SLICES BLOCK
# OpenROAD-flow-scripts on a copy of its ihp-sg13g2 platform, made here in build/; the block's own
# floorplan, taps, tracks and grid are in blocks/slices. The well-tie check runs on its GDS.
$(PLATFORM_COPY)/config.mk:
	rm -rf $(PLATFORM_COPY)
	mkdir -p $(dir $(PLATFORM_COPY))
	cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 $(PLATFORM_COPY)

$(BLOCK): $(GDS) $(CELLS:%=lef/%.lef) lib/alder_tt.lib $(wildcard blocks/slices/*) $(PLATFORM_COPY)/config.mk $(VENV)/ready
	rm -rf $(BLOCK_DIR)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/slices/config.mk ALDER_ROOT=$(CURDIR) \
		PLATFORM_DIR=$(CURDIR)/$(PLATFORM_COPY) WORK_HOME=$(CURDIR)/$(BLOCK_DIR) PLACE_SITE=AlderSite
	$(VENV)/bin/python -m alder.welltie $@

block: $(BLOCK)

# THE KIT'S DIVIDER
# blocks/refdiv on the kit's own ihp-sg13g2 platform of OpenROAD-flow-scripts, its schematic
# written from the flow's netlist, and its extraction for benches/ref3.sp
$(REFDIV): $(wildcard blocks/refdiv/*)
	rm -rf $(REFDIV_DIR)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/refdiv/config.mk ALDER_ROOT=$(CURDIR) \
		WORK_HOME=$(CURDIR)/$(REFDIV_DIR)

build/refdiv/refdiv.spice: $(REFDIV) alder/refnet.py $(VENV)/ready
	$(VENV)/bin/python -m alder.refnet $(REFDIV_DIR)/results/ihp-sg13g2/refdiv/base/6_final.v $@

build/extracted/refdiv.spice: $(REFDIV) build/refdiv/refdiv.spice signoff/refdiv.toml
	signoff extract signoff/refdiv.toml refdiv

refdiv: build/extracted/refdiv.spice

commit-views: views
	cp $(SPICE) spice/
	cp $(LEF) lef/

commit-models: models
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

unit: views extract
	$(VENV)/bin/python -m pytest -q tests

# The energy figures of the sign-off against the kit's Liberty and the CLK pins
HANDCALC := $(VENV)/bin/python -m alder.handcalc --values build/signoff/alder/spec/values.csv

signoff: views refdiv
	signoff run signoff/alder.toml
	$(HANDCALC)

test: unit models recheck block refdiv
	signoff run signoff/alder.toml
	$(HANDCALC)

clean:
	rm -rf build
