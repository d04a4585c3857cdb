# LOGIC FLOW
# The stock ORFS flow of the training logic on sky130hd, about 30 minutes of wall time on two
# threads and 50 CPU minutes, so it runs here and not in CI.
.PHONY: flow

flow:
	mkdir -p build/flow
	NUM_CORES=$${NUM_CORES:-2} bash flow/run.sh > build/flow/figures.txt; status=$$?; cat build/flow/figures.txt; exit $$status
