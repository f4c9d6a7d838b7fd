SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STARTUP_RUN := build/signoff/chugstart.sim.startup/spec/startup/tt_vdd_0.1

.PHONY: check test signoff pending startup tables clean

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  time signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

startup:
	signoff sim signoff/chugstart.toml startup --corner tt --at vdd=0.1
	$(PYTHON) tools/plot_startup.py $(STARTUP_RUN)/startup.txt build/startup_tt.png

tables:
	$(PYTHON) tools/tables.py build/tables

clean:
	rm -rf build
