# dovetail-bias: every target sets itself up (venv from pyproject.toml, tool and kit check).
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.deps-stamp
RUN := PYTHONPATH=$(CURDIR) $(PY)
BLOCK ?= core
JOBS ?= $(shell nproc)

.PHONY: all setup characterize test spec analysis bench mc corners datasheet tradeoff tradeoff-area area schematics clean help \
	layout drc lvs pex signoff
all: characterize

help:
	@echo "make characterize   every view of every block (sign-off first), the spec table, the reports, the datasheet"
	@echo "make datasheet      reports/datasheet.md and its plots from the published block reports"
	@echo "make test           all tests (what CI runs), then the one list of what is not met"
	@echo "make spec BLOCK=b   one block's spec rows; non-zero exit if any row fails or is unmeasured"
	@echo "make analysis       hand analysis as code -> reports/analysis.md"
	@echo "make bench          harness speed benchmark -> reports/benchmark.md"
	@echo "make mc             500-sample mismatch Monte Carlo"
	@echo "make corners        all corners x temperatures x supplies"
	@echo "make tradeoff       core: area vs spread, line regulation (blocks/core/tradeoff.md)"
	@echo "make tradeoff-area  core: drawn area vs Vref spread (blocks/core/tradeoff_area.md)"
	@echo "make area           drawn device area per block (reports/area.md)"
	@echo "make schematics     write core.sch, amp.sch (+ amp.sym) and startup.sch from their size tables (*_sch.py)"
	@echo "make layout BLOCK=b  run blocks/b/b.tcl in Magic -> build/layout/b (b.mag, b.gds, b.marks)"
	@echo "make drc BLOCK=b     Magic drc(full) and the kit's KLayout deck -> build/drc/b/summary"
	@echo "make lvs BLOCK=b     Magic extraction vs the xschem netlist, netgen -> build/lvs/b/report.txt"
	@echo "make pex BLOCK=b     R+C and C-only extraction -> build/extract/b/b.spice, b_c.spice"
	@echo "make signoff BLOCK=b layout, drc, lvs, pex, extracted benches; step times build/flow/b/times.json"

$(STAMP): pyproject.toml
	@test -x $(PY) || $(PYTHON) -m venv $(VENV)
	@deps=$$($(PYTHON) -c 'import tomllib;print(" ".join(tomllib.load(open("pyproject.toml","rb"))["project"]["dependencies"]))'); \
	  echo "installing into $(VENV): $$deps"; $(PY) -m pip install -q $$deps
	@touch $@

setup: $(STAMP)
	@$(RUN) -m dovetail.env

# every view of every block (a block with a layout is signed off first, or its sign-off reused), in the full mode
# whose block reports are published; then the spec table and the datasheet
characterize: setup
	$(RUN) -m dovetail.characterize --full

datasheet: setup
	$(RUN) -m dovetail.datasheet

# make test ends with the one list of what is not met (rows, views, planted faults), whatever pytest's verdict
# and fails if the tests changed the working tree (everything they write lies under build/).  On the way pytest
# prints one line per bench and corner as it finishes (tests/conftest.py) and at its end the 15 slowest tests.
test: setup
	@$(RUN) -m dovetail.cleantree snapshot build/tree_before_test.json
	@rc=0; $(RUN) -m pytest -q -p no:cacheprovider --durations=15 tests || rc=$$?; \
	  $(RUN) -m dovetail.unmet || rc=1; \
	  $(RUN) -m dovetail.cleantree check build/tree_before_test.json || rc=1; exit $$rc

# make spec BLOCK=b: characterise the block (all five corners; FAST=1 for tt and the two extremes) and
# check its rows; non-zero exit if any row fails or is unmeasured.
spec: setup
	$(RUN) -m dovetail.characterize --block $(BLOCK) $(if $(FAST),--ci,--full) || true
	$(RUN) -m dovetail.spec $(BLOCK)

analysis: setup
	$(RUN) -m dovetail.analysis.report

bench: setup
	$(RUN) -m dovetail.benchmark --ci

mc: setup
	$(RUN) -m dovetail.characterize --mc 500

corners: setup
	$(RUN) -m dovetail.characterize --full

tradeoff: setup
	$(RUN) blocks/core/tradeoff.py

tradeoff-area: setup
	$(RUN) blocks/core/tradeoff.py --area

schematics: setup
	$(RUN) blocks/amp/amp_sch.py
	$(RUN) blocks/core/core_sch.py
	$(RUN) blocks/startup/startup_sch.py

area: setup
	$(RUN) -m dovetail.area

# sign-off flow of one block (dovetail/flow.py; Magic/netgen/KLayout scripts in flow/); each exits non-zero
# with a one-line reason when its check fails.  drc, lvs and pex read the layout in build/layout/$(BLOCK).
layout: setup
	$(RUN) -m dovetail.flow layout --block $(BLOCK)

drc: setup
	$(RUN) -m dovetail.flow drc --block $(BLOCK)

lvs: setup
	$(RUN) -m dovetail.flow lvs --block $(BLOCK)

pex: setup
	$(RUN) -m dovetail.flow pex --block $(BLOCK)

signoff: setup
	$(RUN) -m dovetail.flow signoff --block $(BLOCK)

clean:
	rm -rf build
