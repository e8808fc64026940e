# Howtune

PYTHON ?= python3
VENV := build/venv
VENV_PYTHON := $(abspath $(VENV))/bin/python
STAMP := $(VENV)/installed

.PHONY: all setup gds netlists probes pex extraction test signoff clean

all: signoff

# Python environment
setup: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Layout and schematic netlists
gds: | $(STAMP)
	$(MAKE) -C layout PYTHON=$(VENV_PYTHON)

netlists: | $(STAMP)
	$(MAKE) -C xschem netlists
	$(VENV_PYTHON) -m howtune.leaves

# device probes of the top cell's testbenches, from its netlist
probes: netlists | $(STAMP)
	$(VENV_PYTHON) -m howtune.probes

# own extraction of the spiral cells and of the signal path
pex: gds netlists
	$(MAKE) -C layout pex PYTHON=$(VENV_PYTHON)

# signal-path figures before and after extraction
extraction: netlists pex | $(STAMP)
	PYTHONPATH=$(CURDIR) $(VENV_PYTHON) scripts/extraction_figures.py --schematic build/netlist/cascode.spice \
	  --extracted build/pex/cascode.spice --sizing spec/cascode_sizing.toml --spec spec/lna.toml --jobs 3 \
	  --out build/extraction

# Tests and sign-off
test: gds netlists pex
	$(VENV_PYTHON) -m pytest tests

signoff: gds netlists pex
	signoff run signoff/lna.toml

clean:
	$(MAKE) -C layout clean
	$(MAKE) -C xschem clean
	rm -rf build/signoff build/extracted build/pex build/extraction
