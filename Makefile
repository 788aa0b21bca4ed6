# ensmill: build from source, run the whole circuit at typical, and the CI check.
#   make        build, then every bench at tt (signoff sim), with its results table
#   make test   the CI check: build, signoff run on each configuration, the pending
#               list, and the pytest tests (measurement code, range netlist levels)
#   make range  the range logic's SPICE only (RTL -> sky130_fd_sc_hd -> build/range)

SIGNOFF ?= signoff
PYTHON3 ?= python3
# The Python packages the project imports, in a venv of its own.
VENV    := build/venv
PYPKGS  := numpy scipy control matplotlib pytest
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := loop_heavy loop_light inner_heavy inner_light loop_safe loop_mid \
           settle offset supply buffer startup psrr noise ledger

# `make` alone runs the main job; set before the include, whose first
# target would otherwise be the default.
.DEFAULT_GOAL := all

include rtl/range.mk

.PHONY: all build typical test signoff pytest pending clean
all: typical

build: range

# The whole circuit at typical: one signoff sim over every bench at tt.
typical: build
	$(SIGNOFF) sim signoff/ensmill.toml $(BENCHES) --corner tt --out build/signoff/typical
	@echo; cat build/signoff/typical/spec/table.md

$(VENV)/installed:
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PYPKGS)
	touch $@

# CI: each configuration whole, then the pending list, then pytest.
# A SIGNOFF FAIL or ERROR exits non-zero and stops make.
test: build $(VENV)/installed
	@set -e; for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$c"; $(SIGNOFF) run $$c; done
	@echo; echo "== signoff/pending (open items)"; cat signoff/pending
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build
