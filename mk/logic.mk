# TRAINING LOGIC
LOGIC_BUILD ?= build/logic
LOGIC_SOURCES := $(wildcard rtl/*.sv)

.PHONY: rtl-lint rtl-synth reset-test

rtl-lint:
	verilator --lint-only -Wall --top-module paceq_logic $(LOGIC_SOURCES)

rtl-synth: $(LOGIC_BUILD)/synth.log
	sed -n '/^3\. Printing statistics/,/^End of script/p' $<

$(LOGIC_BUILD)/synth.log: $(LOGIC_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	yosys -p "read_slang $(LOGIC_SOURCES) --top paceq_logic; synth -top paceq_logic; \
	  stat; write_json $(LOGIC_BUILD)/paceq_logic.json" >$@.tmp 2>&1 || { tail -40 $@.tmp; exit 1; }
	mv $@.tmp $@

# Icarus runs the reset test and the clk100 skew test.
reset-test:
	bash tb/icarus.sh
