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
# rainv's build root (run folders, published results) follows BUILD
export RAINV_BUILD := $(abspath $(BUILD))

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-10s %s\n", $$1, $$2}'

# Debian and Ubuntu ship `python3 -m venv` without ensurepip: it then fails, and the package
# python3-venv (python3.X-venv) is missing. A venv left half made is removed.
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV) || { rm -rf $(VENV); echo "make: $(PYTHON) -m venv failed; on Debian or Ubuntu install python3-venv (apt-get install python3-venv) and run make again" >&2; exit 1; }
	$(VENV)/bin/pip install --no-cache-dir -q --upgrade pip
	$(VENV)/bin/pip install --no-cache-dir -q -e '.[test]'
	touch $@

venv: $(VENV)/.done ## make the Python venv with rainv and its dependencies (rainv is then .venv/bin/rainv)

netlist: venv ## write the cell's SPICE netlist to build/CELL/CELL.spice
	$(RAINV) netlist $(CELL) -o $(BUILD)/$(CELL)/$(CELL).spice

bench: venv ## bench the cell at the spec's nominal condition
	$(RAINV) bench $(CELL) --spec $(SPEC)

pvt: venv ## all 15 corner/temperature points, VDD tuned and at a fixed 1.8 V
	$(RAINV) bench $(CELL) --spec $(SPEC) --corners tt,ss,ff,sf,fs --temp -40,27,125 --tune

lut: venv ## build the gm/ID tables the sizing reads (cached under the build root)
	$(RAINV) lut --spec $(SPEC)

size: venv ## size CELL by hand analysis on the gm/ID tables over the whole grid, write its sizing and schematic, verify
	$(RAINV) size --spec $(SPEC) --topo $(CELL)

mc: venv ## local-mismatch Monte Carlo: the spec's [montecarlo] runs, corner and temperature
	$(RAINV) mc $(CELL) --spec $(SPEC)

mc-full: venv ## the long Monte Carlo: the spec's runs_full at its condition, runs_full_tuned at each tuned point
	$(RAINV) mc $(CELL) --spec $(SPEC) --full

gds: venv ## draw the cell's layout into build/CELL/CELL.gds
	$(RAINV) layout $(CELL) -o $(BUILD)/$(CELL)/$(CELL).gds

compare: venv ## every rival at the nominal point, tuned at all 15 points, over mismatch (the spec's runs); its table, CSV and every point's figures into reports/ (the README's table)
	$(RAINV) compare --spec $(SPEC)
	mkdir -p reports
	{ cat $(BUILD)/compare.md; echo; echo "Made by \`make compare\` on commit $$(git describe --always --dirty 2>/dev/null || echo unknown)."; } > reports/.compare.md.tmp
	for f in compare.csv compare-points.csv; do cp $(BUILD)/$$f reports/.$$f.tmp; done
	for f in compare.md compare.csv compare-points.csv; do mv reports/.$$f.tmp reports/$$f; done

signoff: venv ## the main job: layout, DRC, LVS, extraction, post-layout bench, spec table
	$(RAINV) signoff $(CELL) --spec $(SPEC)

unmet: venv ## print the figures not yet met (spec/unmet.toml)
	$(RAINV) unmet --spec $(SPEC)

# the tests run side by side, one worker a core this process may use (nproc follows taskset)
TEST_JOBS ?= $(shell nproc)
test: venv ## run the tests side by side, TEST_JOBS workers (tests that need the kit carry the marker `kit`)
	$(VENV)/bin/python -m pytest -q -n $(TEST_JOBS) --dist loadgroup

ci-times: venv ## the benchmark of CI's parts: `make test` timed on cores 0,1 and on every core, with its ten slowest tests (build/ci-times)
	$(VENV)/bin/python tools/ci_times.py --cores 0,1 --label 2cores -o $(BUILD)/ci-times
	$(VENV)/bin/python tools/ci_times.py --label all -o $(BUILD)/ci-times

clean: ## remove build output and run folders
	rm -rf $(BUILD)

.PHONY: help venv netlist bench pvt lut size mc mc-full gds compare signoff unmet test ci-times clean
