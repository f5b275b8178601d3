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

.PHONY: all setup views gds lef extract test signoff clean

all: build/views/.made gds lef

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# cdl, macros and verilog of every cell, generated under build/views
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

# the LEF is abstracted from the GDS, which is drawn from the committed macro, so the macros go first
views: build/views/.made
	$(PYTHON) -m voles.cli install cdl macros verilog
	$(MAKE) lef
	$(PYTHON) -m voles.cli install lef

extract: all
	$(SIGNOFF) extract signoff/voles.toml

test: extract
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/voles.toml

clean:
	rm -rf build
