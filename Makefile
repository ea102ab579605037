# Current-mode primitives build

# hdl21 installs on Python 3.10 to 3.12 only, so take the first of those on the PATH
PYTHON_VERSION_OK := import sys; sys.exit(not (3, 10) <= sys.version_info[:2] <= (3, 12))
ifndef PYTHON
PYTHON := $(shell for candidate in python3 python3.12 python3.11 python3.10; do \
	if command -v $$candidate >/dev/null 2>&1 && $$candidate -c '$(PYTHON_VERSION_OK)' 2>/dev/null; then \
	echo $$candidate; break; fi; done)
endif
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT KLAYOUT_PATH

.PHONY: all venv netlists layouts check-guardring check-widespace check-leakage check-comparator bank-step crossings area mirror-deck mirror-table sizing datasheet-plots test clean

all: venv netlists layouts

# Virtual environment with pinned packages
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@if [ -z "$(PYTHON)" ]; then \
		echo "make: ERROR hdl21 needs Python 3.10, 3.11 or 3.12, and none of python3, python3.12, python3.11 or python3.10 on the PATH is one"; \
		exit 1; fi
	@echo "make: setting up $(VENV) with $(PYTHON)"
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Schematic netlists, build/spice/CELL.spice
netlists: venv
	$(VENV_PYTHON) -m currentmode.schematic --out build/spice

# Layouts, build/gds/CELL.gds
layouts:
	klayout -zz -r currentmode/layout/__main__.py -rd out=build/gds

# Guard ring check on every built layout
check-guardring: venv
	$(VENV_PYTHON) -m currentmode.guardring $(wildcard build/gds/*.gds)

# Wide-line space rules on every built layout, notches inside one polygon included
check-widespace: venv
	$(VENV_PYTHON) -m currentmode.widespace $(wildcard build/gds/*.gds)

# Node leakage of the switch against the plan's budgets, the plot kept in build
check-leakage: venv netlists
	$(VENV_PYTHON) benches/switch_leakage.py --out build/switch_leakage --plot build/switch_leakage/switch_leakage.svg

# Comparator on its extracted netlist at the corners, the crossings and the bias spread, and its hand check
EXTRACTED_COMPARATOR := build/extracted_comparator/comparator.spice
$(EXTRACTED_COMPARATOR): build/gds/comparator.gds build/spice/comparator.spice
	signoff extract signoff/primitives.toml comparator --out build/signoff/extract_comparator --to build/extracted_comparator

check-comparator: venv netlists layouts $(EXTRACTED_COMPARATOR)
	$(VENV_PYTHON) benches/comparator_corners.py --netlist $(EXTRACTED_COMPARATOR) --out build/comparator_corners
	$(VENV_PYTHON) benches/comparator_plot.py --netlist $(EXTRACTED_COMPARATOR) --out build/comparator_plot \
		--plot build/comparator_plot/comparator_decision.svg

# Plain 10-copy banks' steps, pin and gate line at the corners and crossings, on their extracted netlists
# Empty the netlist folder first, so that it holds only what signoff extract writes
BANK_CELLS := mirror_p10 mirror_n10
bank-step: venv netlists layouts
	rm -rf build/extracted_bank
	signoff extract signoff/primitives.toml $(BANK_CELLS) -j 1 --out build/signoff/extract_bank --to build/extracted_bank
	$(VENV_PYTHON) benches/bank_step.py --netlists build/extracted_bank --out build/bank_step \
		--table build/bank_step/bank_step.md --plot build/bank_step/bank_step.svg

# Shortest bench of each cell family at the crossings, written to doc/crossings.md
# Empty the netlist folder first, so that it holds only what signoff extract writes
MIRROR_CELLS := $(foreach polarity,p n,$(foreach copies,1 2 3 4 5 6 7 8 9 10,mirror_$(polarity)$(copies)))
CROSSING_CELLS := $(MIRROR_CELLS) pair_p pair_n switch_tg comparator inv nand2 and2 replica
crossings: venv netlists layouts
	rm -rf build/extracted_crossings
	signoff extract signoff/primitives.toml $(CROSSING_CELLS) -j 1 --out build/signoff/extract_crossings --to build/extracted_crossings
	$(VENV_PYTHON) benches/crossings.py --netlists build/extracted_crossings --out build/crossings --doc doc/crossings.md

# Datasheet plots, the pair's from the last signoff run
datasheet-plots: venv netlists $(EXTRACTED_COMPARATOR)
	$(VENV_PYTHON) benches/switch_leakage.py --out build/switch_leakage --plot doc/switch_leakage.svg
	$(VENV_PYTHON) benches/comparator_plot.py --netlist $(EXTRACTED_COMPARATOR) --out build/comparator_plot --plot doc/comparator_decision.svg
	$(VENV_PYTHON) benches/pair_histogram.py build/signoff/primitives/spec/pair_mc --plot doc/pair_histogram.svg
	$(MAKE) bank-step
	cp build/bank_step/bank_step.svg doc/bank_step.svg

# Gate and cell area of every cell, from the last signoff run
area: venv
	$(VENV_PYTHON) -m currentmode.area build/signoff/primitives/report.json

# Mirror sign-off deck and per-copy rows, written from the mirror records
mirror-deck: venv
	$(VENV_PYTHON) benches/mirror_deck.py

# Per-copy table of every mirror, from the last signoff run
mirror-table: venv
	$(VENV_PYTHON) benches/mirror_table.py --values build/signoff/primitives/spec/values.csv \
		--report build/signoff/primitives/report.json --out doc/mirror_copies.md

# Sizing study, written to doc/sizing.md
SIZING := build/sizing
sizing: venv
	$(PYTHON) benches/sizing_sweeps.py --out $(SIZING)
	$(PYTHON) benches/sizing_mismatch.py --out $(SIZING)
	$(VENV_PYTHON) -m currentmode.sizing geometries --out $(SIZING)/geometries.csv
	$(PYTHON) benches/sizing_sweeps.py --out $(SIZING) --only table --geometries $(SIZING)/geometries.csv
	$(VENV_PYTHON) -m currentmode.sizing line --out $(SIZING)/line
	$(VENV_PYTHON) -m currentmode.sizing report --sweeps $(SIZING) --out doc/sizing.md

test: all
	$(VENV_PYTHON) -m pytest -v tests
	$(MAKE) check-guardring
	$(MAKE) check-widespace
	$(MAKE) check-leakage
	$(MAKE) check-comparator
	$(MAKE) bank-step

clean:
	rm -rf build
