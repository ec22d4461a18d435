PYTHON_BASE ?= python3.11
VENV = build/venv
PYTHON = $(VENV)/bin/python
STAMP = $(VENV)/.installed
CONFIG = signoff/frontend.toml
SWITCHES = bootstrap_switch bottom_plate_switch bottom_plate_switch_fixed

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup views test signoff stress sizing clean

all: signoff

setup: $(STAMP)

$(STAMP): pyproject.toml scripts/install-system
	scripts/install-system
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e ".[test]"
	touch $@

views: $(STAMP)
	$(PYTHON) -m kadcell.build

test: $(STAMP)
	$(PYTHON) -m pytest -q

# the device table is committed with its generator, and CI never runs this target (about 75 s of CPU)
.PHONY: tables
tables:
	$(PYTHON_BASE) design/device_table.py --workers 3

.PHONY: hand
hand:
	$(PYTHON_BASE) -m kadcell.sizing

# the device table of doc/ota.rst and the testbenches' bias block, both from the record in use; run it after
# make size writes design/ota.json
.PHONY: ota-table
ota-table:
	$(PYTHON_BASE) -m kadcell.ota --record design/ota.json --table doc/ota_devices.inc
	$(PYTHON_BASE) -m kadcell.ota --record design/ota.json --bias benches/ota_bias.inc

# the hand and optimised records side by side in doc/ota_compare.inc, twelve runs (about 4 minutes of CPU);
# CI never runs it
.PHONY: ota-compare
ota-compare:
	$(PYTHON_BASE) -m kadcell.ota_compare --jobs 2

# ota_step and ota_ac on the record in use with and without the booster compensation capacitors, at three
# corners (about 3 minutes of CPU); CI never runs it
.PHONY: compensation
compensation:
	for flag in "" --no-compensation; do for bench in ota_step ota_ac; do \
		$(PYTHON_BASE) -m kadcell.ota_step_run --bench $$bench --corners tt,ss_cold,ff_hot --jobs 2 $$flag || exit $$?; \
	done; done

# the Optuna search of ota_core, 150 trials of six runs each (about 4.3 hours in ngspice, 6 runs at once); CI never runs it
.PHONY: size
size: $(STAMP)
	$(PYTHON) -m kadcell.optimise --jobs 6

signoff: views
	signoff run $(CONFIG)

stress: views
	signoff extract $(CONFIG) $(SWITCHES)
	$(PYTHON) benches/switch_stress.py --jobs 2 $(SWITCHES)

sizing: views
	signoff extract $(CONFIG) bottom_plate_switch
	$(PYTHON) benches/switch_sizing.py bottom_plate_switch

clean:
	rm -rf build spec
