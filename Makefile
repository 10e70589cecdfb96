# ==============================================================================
# Makefile    build, test and sign off kotori-cells
# ==============================================================================

PYTHON_BASE ?= python3.11
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/capsense_amp.toml
CELLS       := capsense_amp pseudo_res input_pair load_diodes tail_mirror bias_sinks level_divider
BLOCKS      := capsense_stage1 capsense_stage2 capsense_path capsense_path_fbx capsense_path_loop

NETLISTS := $(CELLS:%=build/netlists/%.spice) $(BLOCKS:%=build/netlists/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
SOURCES  := $(shell find kotori_cells scripts -name '*.py') $(wildcard kotori_cells/gmid_tables/*.csv)

.PHONY: all venv build netlists layouts samples gmid-tables floorplans signoff signoff-samples test pytest pending clean

all: build signoff

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

build: netlists layouts

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

build/netlists/%.spice: $(SOURCES) $(VENV)/.installed
	$(PYTHON) scripts/build_views.py netlists --out build/netlists $*

build/gds/%.gds: $(SOURCES) $(VENV)/.installed
	$(PYTHON) scripts/build_views.py layouts --out build/gds $*

samples: build/samples/.built

build/samples/.built: $(SOURCES) $(VENV)/.installed
	$(PYTHON) scripts/build_views.py layouts --samples --out build/samples
	$(PYTHON) scripts/build_views.py netlists --samples --out build/samples
	touch $@

# gm/ID tables are committed; this target remakes them from the kit's models
gmid-tables: $(VENV)/.installed
	$(PYTHON) scripts/characterise_gmid.py --out kotori_cells/gmid_tables

# finger patterns in the design notes are committed; this target remakes them
floorplans: $(VENV)/.installed
	$(PYTHON) scripts/draw_floorplans.py --out doc/img

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

signoff: build
	signoff run $(CONFIG)

signoff-samples: samples
	signoff run signoff/primitives.toml --only drc

pytest: build
	$(PYTHON) -m pytest -q

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest signoff-samples signoff pending

clean:
	rm -rf build
