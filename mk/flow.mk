# LOGIC FLOW
# The stock ORFS flow of the training logic on sky130hd. On 8 cores it took 8.8 minutes of wall
# time and 27 CPU minutes, of which detailed routing took 20 on every core. The sign-off bench
# flow runs the same script.
.PHONY: flow

flow:
	mkdir -p build/flow
	bash flow/run.sh > build/flow/figures.txt; status=$$?; cat build/flow/figures.txt; exit $$status
