# Ranpulse build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF_CONFIG := signoff/ranpulse.toml
CROSSINGS_CONFIG := long/crossings.toml
LONG := build/long
CORES := $(shell nproc)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

DRAWN := integrator detector_pair icomp

.PHONY: setup tables layout pictures build run test check staircase corners-long crossings clean

# create the Python environment that the scripts and post-processing use
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

setup: $(VENV)/ready
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "IHP SG13G2 is missing under $(PDK_ROOT)"; exit 1; }

# regenerate the sizing tables and compare them with the committed ones
tables: setup
	$(PYTHON) -m ranpulse.tables --out build/tables
	diff -r tables build/tables

# draw the core, extract it with Magic through signoff, and merge the extracted fingers; a
# layout that does not match its schematic leaves no merged netlist, and sign-off reports it
layout: setup
	$(PYTHON) layout/core.py --out build/layout $(DRAWN)
	for cell in $(DRAWN); do \
		rm -f build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice; \
		signoff extract -D merged= signoff/$$cell.toml $$cell \
			&& $(PYTHON) -m ranpulse.extracted build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice \
			|| echo "$$cell: no extracted netlist"; \
	done

# small pictures of the drawn blocks for the documents
pictures: setup
	$(PYTHON) layout/core.py --out build/layout --pictures doc $(DRAWN)

build: tables layout

# closed loop at full command at the typical corner
run: setup layout
	signoff sim $(SIGNOFF_CONFIG) full --corner tt

test: setup
	$(PYTHON) -m pytest -v tests

# every configuration in signoff/; each ends with its own verdict line
check: build test
	status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# closed-loop command staircase, 0 to -18 dB in 3 dB steps (doc/staircase.md)
staircase: setup
	mkdir -p $(LONG)
	signoff sim $(SIGNOFF_CONFIG) staircase --corner tt,ss_hot -j $(CORES) --out $(LONG)/staircase \
		2>&1 | tee $(LONG)/staircase.log

# long event benches at the corners that CI leaves out (doc/run_times.md)
corners-long: setup
	mkdir -p $(LONG)
	signoff sim $(SIGNOFF_CONFIG) events --corner ss_hot,ss_cold -j $(CORES) --out $(LONG)/events \
		2>&1 | tee $(LONG)/events.log
	signoff sim $(SIGNOFF_CONFIG) late_vdrain --corner ss_hot,ff_cold -j $(CORES) --out $(LONG)/late_vdrain \
		2>&1 | tee $(LONG)/late_vdrain.log
	signoff sim $(SIGNOFF_CONFIG) slow_step --corner tt,ss_hot,ss_cold,ff_cold -j $(CORES) --out $(LONG)/slow_step \
		2>&1 | tee $(LONG)/slow_step.log
	signoff sim $(SIGNOFF_CONFIG) restart --corner ss_cold,ff_cold -j $(CORES) --out $(LONG)/restart \
		2>&1 | tee $(LONG)/restart.log

# each block's shortest bench at the crossings of the ranges (doc/crossings.md)
crossings: setup
	mkdir -p $(LONG)
	signoff sim $(CROSSINGS_CONFIG) pwm_sweep pa_sweep detector_transfer opamp startup cmd_ac \
		--corner ss_cold_high,ff_hot_low,ff_passives_wcs,ss_passives_bcs -j $(CORES) \
		--out $(LONG)/crossings 2>&1 | tee $(LONG)/crossings.log

clean:
	rm -rf build
