# LOGIC FLOW
# The stock ORFS flow of the training logic on sky130hd, about 16 minutes of wall time on two
# threads and 28 CPU minutes, of which detailed routing takes 20. The sign-off bench flow runs
# the same script.
.PHONY: flow

flow:
	mkdir -p build/flow
	NUM_CORES=$${NUM_CORES:-2} bash flow/run.sh > build/flow/figures.txt; status=$$?; cat build/flow/figures.txt; exit $$status
