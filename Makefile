PYTHON ?= python3
CONFIG := signoff/lane.toml
CORNER ?= tt

.PHONY: setup test model-bench lane signoff channel figures clean

# SET-UP
build/setup.stamp: requirements.txt .ci/install
	bash .ci/install
	mkdir -p build && touch $@

setup: build/setup.stamp

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

lane: setup model extracted ami
	signoff sim $(CONFIG) lane --corner $(CORNER)

model-bench: setup model extracted
	signoff sim $(CONFIG) model --corner $(CORNER)

signoff: setup model extracted ami
	signoff run signoff/equaliser.toml
	signoff run $(CONFIG)

# DESIGN RUNS
channel: setup
	$(PYTHON) channel/fit.py

# The eye plot reads the lane run that `make lane` leaves at tt.
figures: setup
	$(PYTHON) channel/plot.py
	$(PYTHON) benches/eye_plot.py build/signoff/lane.sim.lane/spec/lane/tt --out doc/figures/lane_eye_tt.png

clean:
	rm -rf build

# Targets of the logic, the model and the design runs live beside this file.
include $(wildcard mk/*.mk)
