# voles_hv: `make` builds every view under build/, `make views` copies the generated ones over the
# committed tree, `make signoff` judges the library and `make test` runs the tests.

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
KLAYOUT ?= klayout
SIGNOFF ?= signoff
export RUBYLIB := $(CURDIR)/macros

SOURCES := cells/library.yaml template/hv_row.yaml $(wildcard voles/*.py) $(wildcard cells/*.cdl)
CELLS = $(shell $(PYTHON) -m voles.cli cells)
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all setup views gds lef verilog extract lib docs test signoff clean

all: build/views/.made gds lef verilog

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# cdl and macros of every cell, generated under build/views
build/views/.made: $(VENV)/.installed $(SOURCES) $(wildcard macros/hv_*.rb)
	$(PYTHON) -m voles.cli views
	touch $@

# the GDS is drawn from the committed macro, which signoff's rebuilt check holds equal to the generated one
build/gds/%.gds: macros/%.rb macros/voles_cell.rb template/hv_row.yaml
	@mkdir -p build/gds
	VOLES_GDS=$@ $(KLAYOUT) -b -r $<

gds: $(VENV)/.installed
	$(MAKE) $(GDS)

lef: gds build/views/.made
	$(PYTHON) -m voles.cli lef

# the models take their path delays from the committed typical Liberty, so that they never differ from it
build/views/.verilog: $(VENV)/.installed $(SOURCES) $(wildcard lib/*.lib)
	$(PYTHON) -m voles.cli verilog
	touch $@

verilog: build/views/.verilog

# extraction reads only the GDS and the committed CDL, so that a new cell can be characterised before
# the Verilog, which needs its Liberty, is written
extract: gds
	$(SIGNOFF) extract signoff/voles.toml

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

# the comparison reads the committed Liberty, the datasheets the last signoff run
docs: $(VENV)/.installed
	$(PYTHON) -m voles.comparison
	$(PYTHON) -m voles.datasheet

test: all extract
	$(PYTHON) -m pytest -q tests

signoff: all lib
	$(SIGNOFF) run signoff/voles.toml

clean:
	rm -rf build
