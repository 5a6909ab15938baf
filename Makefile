# rainv: thin make targets over the `rainv` command line (the CLI and make offer the same verbs).
# `make` alone prints this help.
.DEFAULT_GOAL := help
SHELL := bash

PYTHON ?= python3
VENV   ?= .venv
RAINV  := $(VENV)/bin/rainv
CELL   ?= inv6
SPEC   ?= spec/gm100u.toml
BUILD  ?= build

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-10s %s\n", $$1, $$2}'

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q --upgrade pip
	$(VENV)/bin/pip install --no-cache-dir -q -e '.[test]'
	touch $@

venv: $(VENV)/.done ## make the Python venv with rainv and its dependencies

netlist: venv ## write the cell's SPICE netlist to build/CELL/CELL.spice
	$(RAINV) netlist $(CELL) -o $(BUILD)/$(CELL)/$(CELL).spice

bench: venv ## bench the cell at the spec's nominal condition
	$(RAINV) bench $(CELL) --spec $(SPEC) --json $(BUILD)/$(CELL)/bench.json

gds: venv ## draw the cell's layout into build/CELL/CELL.gds
	$(RAINV) layout $(CELL) -o $(BUILD)/$(CELL)/$(CELL).gds

signoff: venv ## the main job: layout, DRC, LVS, extraction, post-layout bench, spec table
	$(RAINV) signoff $(CELL) --spec $(SPEC) --json $(BUILD)/$(CELL)/signoff.json

unmet: venv ## print the figures not yet met (spec/unmet.toml)
	$(RAINV) unmet --spec $(SPEC)

test: venv ## run the tests (tests that need the kit say nokit where it is absent)
	$(VENV)/bin/python -m pytest -q

clean: ## remove build output and run folders
	rm -rf $(BUILD)

.PHONY: help venv netlist bench gds signoff unmet test clean
