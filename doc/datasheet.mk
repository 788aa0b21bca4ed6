# doc/datasheet.mk: the datasheet (doc/datasheet.md), its plots
# (doc/datasheet_*.png) and the README's results block, written by
# doc/datasheet.py from the whole runs under build/signoff. Included by the
# top Makefile:
#   make datasheet    first `signoff run` on signoff/ensmill.toml and on
#                     signoff/ensmill_core.toml, each only where its
#                     build/signoff/<name>/report.json is missing (a whole
#                     run takes several minutes), then the generator
# An existing run is used as it is: after a change, `make test` (it runs
# both configurations) and then `make datasheet`.

DS_RUNS    := build/signoff
DS_REPORTS := $(DS_RUNS)/ensmill/report.json $(DS_RUNS)/ensmill_core/report.json
# the build only where a run must be made
DS_MISSING := $(filter-out $(wildcard $(DS_REPORTS)),$(DS_REPORTS))

.PHONY: datasheet
datasheet: $(VENV)/installed $(DS_REPORTS)
	$(VENV)/bin/python doc/datasheet.py --runs $(DS_RUNS)

# No prerequisites: made only when missing. A run that fails its rows still
# writes its report (the datasheet prints its verdict); one that cannot run
# writes none and stops make.
$(DS_RUNS)/%/report.json: | $(if $(DS_MISSING),build) $(VENV)/installed
	@echo "== signoff run signoff/$*.toml (several minutes)"
	$(SIGNOFF) run signoff/$*.toml || test -f $@
