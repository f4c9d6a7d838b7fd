SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STARTUP_RUN := build/signoff/chugstart.sim.startup/spec/startup/tt_vdd_0.1
MODEL_RUN := build/signoff/chugstart.sim.model/spec/model/tt_vdd_0.1

.PHONY: check test signoff pending startup start80 start100 plots tables clean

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

# datasheet plots: the ring on five supplies at each corner, and the pump and
# detector runs of the last whole signoff run; a supply where the ring does not
# run fails its osc run, and the plot script names it
plots:
	-for corner in tt slow fast; do \
	  signoff sim signoff/chugstart.toml osc --corner $$corner --at vdd=0.08,0.1,0.12,0.15,0.2 \
	    --out build/plots/osc_$$corner; \
	done
	$(PYTHON) tools/datasheet_plots.py --osc build/plots/osc_*/spec/osc \
	  --pump build/signoff/chugstart/spec/pump --detector build/signoff/chugstart/spec/detector \
	  --out build/plots

# full starts from 0 V at tt, too long for CI; the model run supplies the corner's
# header and cells and, at 100 mV, the model's t_start_ms beside the transistors
# (the model run misses its row, so make goes on past its exit status)
start80:
	-signoff sim signoff/chugstart.toml model --corner tt --at vdd=0.1
	$(PYTHON) tools/long_start.py --vdd 0.08 --corner-run $(MODEL_RUN) --out build/start80

start100:
	-signoff sim signoff/chugstart.toml model --corner tt --at vdd=0.1
	$(PYTHON) tools/long_start.py --vdd 0.1 --corner-run $(MODEL_RUN) --out build/start100

tables:
	$(PYTHON) tools/tables.py build/tables

clean:
	rm -rf build
