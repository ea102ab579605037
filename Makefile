# Current-mode primitives build

PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT KLAYOUT_PATH

.PHONY: all venv netlists layouts check-guardring test clean

all: venv netlists layouts

# Virtual environment with pinned packages
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Schematic netlists, build/spice/CELL.spice
netlists: venv
	$(VENV_PYTHON) -m currentmode.schematic --out build/spice

# Layouts, build/gds/CELL.gds
layouts:
	klayout -zz -r currentmode/layout.py -rd out=build/gds

# Guard ring check on every built layout
check-guardring: venv
	$(VENV_PYTHON) -m currentmode.guardring $(wildcard build/gds/*.gds)

test: all
	$(VENV_PYTHON) -m pytest -v tests
	$(MAKE) check-guardring

clean:
	rm -rf build
