# voles_hv: `make` builds every view that needs no Liberty under build/, `make views` copies the generated
# ones over the committed tree, `make signoff` judges the library and `make test` runs the tests.

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
KLAYOUT ?= klayout
SIGNOFF ?= signoff
export RUBYLIB := $(CURDIR)/macros

SOURCES := cells/library.yaml template/hv_row.yaml $(wildcard voles/*.py) $(wildcard cells/*.cdl)
CELLS = $(shell $(PYTHON) -m voles.cli cells)
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all setup order views gds lef verilog extract lib block docs test signoff clean

all: build/views/.made gds lef extract

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# the trail search chooses a new cell's series orders once and records them in cells/library.yaml
order: $(VENV)/.installed
	$(PYTHON) -m voles.cli order $(CELL)

# cdl and macros of every cell, and the rules that draw them, generated under build/views
build/views/.made: $(VENV)/.installed $(SOURCES) $(wildcard macros/hv_*.rb)
	$(PYTHON) -m voles.cli views
	$(PYTHON) -m voles.cli rules
	touch $@

# Each GDS is drawn from its committed macro, which signoff's rebuilt check holds equal to the generated
# one. build/views/gds.mk draws a new cell from build/views until its macro is committed, and a hand cell
# from the macro that its entry names. It has no rule of its own, so that make never runs python to
# read its makefiles, not even under -n.
DRAWN_BY := macros/voles_cell.rb template/hv_row.yaml
define draw
@mkdir -p build/gds
VOLES_GDS=$@ $(KLAYOUT) -b -r $(1)
endef

-include build/views/gds.mk

build/gds/%.gds: macros/%.rb $(DRAWN_BY)
	$(call draw,$<)

gds: $(VENV)/.installed build/views/.made
	$(MAKE) $(GDS)

lef: gds build/views/.made
	$(PYTHON) -m voles.cli lef

# the models take their path delays from the committed typical Liberty, so that they never differ from it
build/views/.verilog: $(VENV)/.installed $(SOURCES) $(wildcard lib/*.lib)
	$(PYTHON) -m voles.cli verilog
	touch $@

verilog: build/views/.verilog

# extraction reads only the GDS and the CDL, the committed one or, for a new cell, the one under
# build/views, so that a new cell is extracted before it has a Liberty
extract: gds build/views/.made
	$(PYTHON) -m voles.cli extract
	$(SIGNOFF) extract build/views/extract.toml

# both corners at once, one ngspice session each, on the netlists that signoff extract wrote
lib: extract
	$(PYTHON) -m voles.characterize

# each view is built from the committed ones before it: macros, then LEF, then Liberty, then Verilog
views: build/views/.made
	$(PYTHON) -m voles.cli install cdl macros
	$(MAKE) lef
	$(PYTHON) -m voles.cli install lef
	$(MAKE) lib
	$(PYTHON) -m voles.cli install lib
	$(MAKE) verilog
	$(PYTHON) -m voles.cli install verilog

# the routed interlock block, from the committed LEF and typical Liberty and the cells' GDS
BLOCK := build/block
TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
CORNERS := typ_3p30V_25C slow_3p00V_125C

$(BLOCK)/interlock.v: block/interlock.v block/synth.tcl lib/voles_hv_typ_3p30V_25C.lib
	@mkdir -p $(BLOCK)
	TMPDIR=/tmp yosys -q -l $(BLOCK)/synth.log -c block/synth.tcl

$(BLOCK)/final.odb: $(BLOCK)/interlock.v block/flow.tcl $(wildcard lef/*.lef)
	openroad -exit -no_init -threads 1 block/flow.tcl > $(BLOCK)/flow.log 2>&1 || { tail -30 $(BLOCK)/flow.log; exit 1; }

$(BLOCK)/final.gds: $(BLOCK)/final.odb block/stream.py gds
	$(PYTHON) block/stream.py $(BLOCK)/final.def --lef $(TECH_LEF) lef/voles_hv_site.lef $(filter-out lef/voles_hv_site.lef,$(wildcard lef/*.lef)) --gds $(GDS) -o $@

$(BLOCK)/final.spef: $(BLOCK)/final.odb block/extract.tcl
	openroad -exit -no_init -threads 1 block/extract.tcl > $(BLOCK)/extract.log 2>&1 || { tail -30 $(BLOCK)/extract.log; exit 1; }

$(BLOCK)/timing_%.rpt: $(BLOCK)/final.spef block/timing.tcl block/interlock.sdc lib/voles_hv_%.lib
	CORNER=$* sta -exit -no_init block/timing.tcl > $(BLOCK)/timing_$*.log 2>&1 || { cat $(BLOCK)/timing_$*.log; exit 1; }

# latchup is the project's own measure of rules LU.a and LU.b on the routed GDS
block: $(BLOCK)/final.gds $(CORNERS:%=$(BLOCK)/timing_%.rpt)
	$(PYTHON) block/latchup.py $(BLOCK)/final.gds
	$(PYTHON) block/timing.py --write $(BLOCK)/timing.md

# the comparison reads the committed Liberty, the datasheets the last signoff run
docs: $(VENV)/.installed block
	$(PYTHON) -m voles.comparison
	$(PYTHON) -m voles.datasheet
	cp $(BLOCK)/timing.md block/timing.md

test: all verilog block
	$(PYTHON) -m pytest -q tests

signoff: all lib verilog block
	$(SIGNOFF) run signoff/voles.toml

clean:
	rm -rf build
