# ensmill: build from source, run the whole circuit at typical, and the CI check.
#   make        build, then the benches of the rows judged at tt (signoff sim), with its results table
#   make test   the CI check: build, signoff run on each configuration, the pending
#               list, and the pytest tests (measurement code, loop model, the model's offset and
#               noise, the datasheet generator, range netlist levels)
#   make range  the range logic's SPICE only (RTL -> sky130_fd_sc_hd -> build/range)
#   make model  the model of errors and noise at tt (the command bench model:
#               block runs, both loops, offset, noise, settling records), its
#               figures printed; its CSV records in build/model/spec/model/tt
#   make flow   the range logic through the stock OpenROAD flow (build/flow), its figures
#   make crossings  outside CI: the shortest benches at the crossings of the
#               specification's ranges (the ledger's table)
#   make datasheet  doc/datasheet.md, its plots and the README's results from the whole runs (doc/datasheet.mk)

SIGNOFF ?= signoff
PYTHON3 ?= python3
# The Python packages the project imports, in a venv of its own.
VENV    := build/venv
PYPKGS  := numpy scipy control matplotlib pytest
CONFIGS := $(wildcard signoff/*.toml)
# The bench of every row that is judged at tt: the circuit's, the model's and
# the range logic's (range_rtl and range_flow simulate no corner; signoff runs
# them once). loop_mm's rows are judged at ss_cold alone: `make test` runs them.
BENCHES := loop_heavy loop_light inner_heavy inner_light loop_safe loop_mid \
           loop_least loop_bare loop_bare_least inner_bare settle_bare loop_change \
           loop_wrong closed_bare \
           settle offset supply buffer startup psrr noise ledger model \
           range_rtl range_flow

# `make` alone runs the main job; set before the include, whose first
# target would otherwise be the default.
.DEFAULT_GOAL := all

include rtl/range.mk
include flow/flow.mk
include layout/layout.mk
include doc/datasheet.mk

.PHONY: all build typical test crossings model clean
all: typical

build: range

# The whole circuit at typical: one signoff sim over the benches at tt (the
# model bench runs the venv's Python, hence its install first), then
# its results table. A row missed at tt is a result (signoff/pending holds
# it), though signoff sim may exit 1 on one (it does on the offset's
# statistics); the job fails where signoff could not run (exit 2), the
# table is missing, or a row was not measured.
TYPICAL := build/signoff/typical
typical: build $(VENV)/installed
	@rm -rf $(TYPICAL); status=0; \
	$(SIGNOFF) sim signoff/ensmill.toml $(BENCHES) --corner tt --out $(TYPICAL) || status=$$?; \
	echo; cat $(TYPICAL)/spec/table.md || exit 1; echo; \
	if [ $$status -ge 2 ]; then echo "make: signoff sim could not run (exit $$status)"; exit $$status; fi; \
	if grep -q 'not measured' $(TYPICAL)/spec/table.md; then \
	  echo "make: a row was not measured; its run log is named above"; exit 1; fi; \
	if [ $$status -ne 0 ]; then echo "signoff sim exit $$status: rows missed at tt, listed in signoff/pending"; fi

# The model at tt: one signoff sim of the command bench model; it prints the
# model's figures beside the transistors' and leaves its records (CSV) in
# its run folder. A failed run (exit 2, or no figures) fails the target.
MODEL_RUN := build/model
model: build $(VENV)/installed
	@rm -rf $(MODEL_RUN); status=0; \
	$(SIGNOFF) sim signoff/ensmill.toml model --corner tt --out $(MODEL_RUN) || status=$$?; \
	log=$(MODEL_RUN)/spec/model/tt/command.log; \
	if [ ! -s $$log ]; then echo "make: the model printed nothing (exit $$status)"; exit 1; fi; \
	echo; echo "== model at tt ($$log)"; grep -E '^[a-z0-9_]+ = ' $$log; \
	ls $(MODEL_RUN)/spec/model/tt/*.csv; \
	if [ $$status -ge 2 ]; then exit $$status; fi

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

# Outside CI: each block's shortest benches once at the crossings of the
# specification's ranges (signoff/crossings/crossings.toml); the ledger
# records the table.
CROSS_CORNERS := ff_hot_lv,ff_cold_rchigh,ss_cold_rclow,ss_hot_rclow,fs_cold
CROSS_BENCHES := loop_heavy loop_light inner_heavy inner_light loop_bare inner_bare settle startup ledger
crossings: build $(VENV)/installed
	@rm -rf build/signoff/crossings; status=0; \
	$(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	  --out build/signoff/crossings || status=$$?; \
	cat build/signoff/crossings/spec/table.md || exit 1; \
	if [ $$status -ge 2 ]; then exit $$status; fi

clean:
	rm -rf build
