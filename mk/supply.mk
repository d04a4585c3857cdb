# LANE ON A RIPPLED SUPPLY
SUPPLY_RUN := build/supply
RIPPLE_MVPP := 50
RIPPLE_MHZ := 100
SUPPLY_CORNER_RUN = $(SUPPLY_RUN)/$(CORNER)
SUPPLY_QUIET = $(SUPPLY_CORNER_RUN)/quiet/spec/lane/$(CORNER)

.PHONY: lane-ripple supply-impedance

# The lane bench at CORNER is the run on a quiet board supply. The lane then runs again from its block
# runs and training with RIPPLE_MVPP of RIPPLE_MHZ on the board supply, on the header, cells and ngspice
# start-up file that signoff wrote for it, and the eye loss is the quiet run's eyes less the rippled
# run's. A lane row that fails does not stop the rippled run.
lane-ripple: setup model extracted ami
	-signoff sim $(CONFIG) lane --corner $(CORNER) --out $(SUPPLY_CORNER_RUN)/quiet
	test -f $(SUPPLY_QUIET)/params.txt && test -f $(SUPPLY_QUIET)/command.log
	test -f $(SUPPLY_CORNER_RUN)/quiet/spice/.spiceinit
	rm -rf $(SUPPLY_CORNER_RUN)/ripple && mkdir -p $(SUPPLY_CORNER_RUN)/ripple
	vdd=$$(sed -n 's/^\.param vdd=//p' $(SUPPLY_QUIET)/header.spice); test -n "$$vdd" || exit 1; \
	SPICE_USERINIT_DIR=$(CURDIR)/$(SUPPLY_CORNER_RUN)/quiet/spice \
	  SIGNOFF_HEADER=$(CURDIR)/$(SUPPLY_QUIET)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(SUPPLY_QUIET)/cells.spice \
	  SIGNOFF_DIR=$(CURDIR)/$(SUPPLY_CORNER_RUN)/ripple SIGNOFF_CORNER=$(CORNER) SIGNOFF_VDD=$$vdd \
	  $(PYTHON) benches/lane.py --from-run $(SUPPLY_QUIET) --ripple-mvpp $(RIPPLE_MVPP) --ripple-mhz $(RIPPLE_MHZ) \
	  > $(SUPPLY_CORNER_RUN)/ripple.txt
	$(PYTHON) benches/lanemeasure.py eye-loss $(SUPPLY_QUIET)/command.log $(SUPPLY_CORNER_RUN)/ripple.txt \
	  > $(SUPPLY_CORNER_RUN)/eye_loss.txt
	grep -E '^(prbs_errors|eye_even_mv|eye_odd_mv|supply_pp_mv) =' $(SUPPLY_CORNER_RUN)/ripple.txt
	cat $(SUPPLY_CORNER_RUN)/eye_loss.txt

# Impedance of the on-chip supply and the summers' supply rejection, from the AC runs of the lane run
# that `make lane` leaves at tt
supply-impedance: setup
	$(PYTHON) benches/supply_plot.py $(LANE_RUN) --out doc/figures/supply_impedance_tt.png
