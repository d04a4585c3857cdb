PYTHON ?= python3
CONFIG := signoff/lane.toml
CORNER ?= tt

.PHONY: setup test lane signoff behavioural sweep channel figures clean

# SET-UP
build/setup.stamp: requirements.txt .ci/install
	bash .ci/install
	mkdir -p build && touch $@

setup: build/setup.stamp

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

# DESIGN RUNS
behavioural: setup
	mkdir -p build/behavioural
	cd build/behavioural && SIGNOFF_HEADER=$(CURDIR)/benches/behavioural/header.spice \
	  SIGNOFF_NETLIST=$(CURDIR)/benches/behavioural/cells.spice SIGNOFF_DIR=. \
	  $(PYTHON) $(CURDIR)/benches/lane.py --settings $(CURDIR)/benches/behavioural/settings.toml

sweep: setup
	$(PYTHON) benches/lane_sweep.py --corner $(CORNER)

channel: setup
	$(PYTHON) channel/fit.py

# The eye plot reads run b of a finished sweep at tt.
figures: setup
	$(PYTHON) channel/plot.py
	$(PYTHON) benches/eye_plot.py build/sweep/tt/b --out doc/figures/lane_eye_tt.png

clean:
	rm -rf build

# Targets of the logic, the model and the design runs live beside this file.
include $(wildcard mk/*.mk)
