# LANE AT A LARGE SWING
LARGE_SWING_RUN := build/lane_large_swing
LARGE_SWING_EMF := 1.6
LARGE_SWING_BLOCKS := $(LARGE_SWING_RUN)/blocks/spec/model/tt

.PHONY: lane-large-swing

# The block runs and the model at the nominal swing come from the model bench, and the lane then runs
# from them with the transmitter's EMF at LARGE_SWING_EMF Vppd, on the header, cells and ngspice
# start-up file that signoff wrote for the model bench. The start-up file sets the kit's
# compatibility mode (hsa); without it the nominal lane's even eye came out 11 mV lower at tt.
lane-large-swing: setup model extracted
	signoff sim $(CONFIG) model --corner tt --out $(LARGE_SWING_RUN)/blocks
	test -f $(LARGE_SWING_BLOCKS)/params.txt && test -f $(LARGE_SWING_RUN)/blocks/spice/.spiceinit
	rm -rf $(LARGE_SWING_RUN)/lane && mkdir -p $(LARGE_SWING_RUN)/lane
	SPICE_USERINIT_DIR=$(CURDIR)/$(LARGE_SWING_RUN)/blocks/spice \
	  SIGNOFF_HEADER=$(CURDIR)/$(LARGE_SWING_BLOCKS)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(LARGE_SWING_BLOCKS)/cells.spice \
	  SIGNOFF_DIR=$(CURDIR)/$(LARGE_SWING_RUN)/lane SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
	  $(PYTHON) benches/lane.py --from-run $(LARGE_SWING_BLOCKS) --emf-vppd $(LARGE_SWING_EMF) \
	  > $(LARGE_SWING_RUN)/lane.txt
	cat $(LARGE_SWING_RUN)/lane.txt
