SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
PYTHON ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FILTER_BENCHES := cutoff transimpedance stability startup distortion noise power function model operating powerdown burst
SIM_BENCHES := $(FILTER_BENCHES) $(addsuffix _16,$(FILTER_BENCHES)) offset
JOBS ?= $(shell nproc)

.PHONY: sim test pytest signoff plots layout layout-plot extract model crossings overload control-pins ratings protection trim-table calibration noise-spectrum matching

# Typical corner only, both ranges, no mismatch, on the drawn OTA
sim: extract model
	@mkdir -p build
	@status=0; \
	signoff sim signoff/biquad.toml $(SIM_BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/sim \
	  > build/sim.log 2>&1 || status=$$?; \
	cat build/sim/spec/table.md; \
	grep -E "^Not a sign-off" build/sim.log || true; \
	exit $$status

test: pytest signoff

# The tests read the extracted OTA
pytest: extract
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so that one's last long benches overlap the other's.
# A run passes CI when its last line is SIGNOFF PASS, or SIGNOFF OPEN with every failure pending.
signoff: extract model
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  cat $$log; echo; \
	  tail -n 1 $$log | grep -Eq "^SIGNOFF (PASS|OPEN) " || status=1; \
	done; exit $$status

# Needs matplotlib, the runs of make test and those of make noise-spectrum
plots:
	$(PYTHON) doc/plot_response.py
	$(PYTHON) doc/plot_noise.py

# Outside CI: the crossing corners for the biquad and the chain, and the overload case, in both ranges, no mismatch
crossings:
	$(PYTHON) -m pytest -q tests/test_crossings.py
	$(PYTHON) corners/crossings.py crossings

overload:
	$(PYTHON) -m pytest -q tests/test_crossings.py tests/test_settle.py tests/test_levels.py
	$(PYTHON) corners/crossings.py overload

# Outside CI: range and pd pins equal to their complements, and the range switched under a tone, at the locked corners
control-pins: extract model
	$(PYTHON) -m pytest -q tests/test_crossings.py tests/test_control_pins.py tests/test_levels.py tests/test_settle.py
	$(PYTHON) corners/control_pins.py

# Outside CI: two channels over 100 mismatch seeds at tt, phase and gain difference at 2 and 5 MHz, both ranges
matching: extract model
	$(PYTHON) -m pytest -q tests/test_matching.py
	$(PYTHON) corners/matching.py

# Outside CI: the burst swept in amplitude for the input pair's rating, and the clamp's cost in HD3 and noise
ratings: extract model
	$(PYTHON) -m pytest -q tests/test_crossings.py tests/test_levels.py
	$(PYTHON) corners/ratings.py

# Outside CI: the -3 dB frequency and peaking of every code at the locked corners, both ranges
trim-table: extract model
	$(PYTHON) -m pytest -q tests/test_crossings.py tests/test_trim_table.py
	$(PYTHON) corners/trim_table.py

protection: extract model
	$(PYTHON) -m pytest -q tests/test_crossings.py tests/test_spectrum.py
	$(PYTHON) corners/protection.py

# OpenVAF compiles the biquad's Verilog-A model for the model bench
model:
	@mkdir -p build/model
	openvaf model/biquad.va -o build/model/biquad.osdi

# Outside CI: records made with the model in both ranges, fitted by the model benches at each locked corner
calibration: extract model
	$(PYTHON) -m pytest -q tests/test_fit.py tests/test_trim.py tests/test_model.py tests/test_records.py
	$(PYTHON) corners/records.py calibration

noise-spectrum: extract model
	$(PYTHON) -m pytest -q tests/test_fit.py tests/test_model.py tests/test_records.py
	$(PYTHON) corners/records.py noise

# Magic draws each leaf from the kit's device generators; layout/draw.tcl holds the helpers they share
LEAVES := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(addprefix layout-,$(LEAVES))

layout-%:
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/$*.tcl </dev/null

# The clamp's netlist gets rs_int=0 on the kit's diodes, as signoff/clamp.toml explains
extract: layout
	@for leaf in $(filter-out clamp,$(LEAVES)); do signoff extract signoff/$$leaf.toml $$leaf; done
	signoff extract signoff/clamp.toml clamp -D clamp_netlist=
	sed -E '/ sky130_fd_pr__diode_(pw2nd|pd2nw)_05v5 / s/$$/ rs_int=0/' build/extracted/clamp.spice > build/extracted/clamp_diodes.spice
	test "$$(grep -c ' rs_int=0$$' build/extracted/clamp_diodes.spice)" = 4

# Needs the klayout Python module
layout-plot: layout
	@for leaf in $(LEAVES); do $(or $(PYTHON_EXE),$(PYTHON)) doc/plot_layout.py $$leaf; done
