SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
PYTHON ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_BENCHES := transimpedance cutoff distortion noise function power stability startup

.PHONY: sim test pytest signoff plots

# Typical corner only, no mismatch
sim:
	@for bench in $(SIM_BENCHES); do \
	  signoff sim signoff/biquad.toml $$bench --corner tt --samples 0 | grep -E "^$$bench tt:"; \
	done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config | tee build/$$name.signoff.log; \
	  tail -n 1 build/$$name.signoff.log | grep -qv "SIGNOFF FAIL"; \
	done

# Needs matplotlib and the runs of make test
plots:
	$(PYTHON) doc/plot_response.py
