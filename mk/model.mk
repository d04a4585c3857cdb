# LINK MODEL AND LOGIC BENCH
MODEL_BUILD ?= build/model
VERILATOR ?= verilator
MODEL_CXX ?= g++
MODEL_CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -Wno-unused-parameter
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VERILATED_DIR := $(MODEL_BUILD)/logic
VERILATED_INCLUDES := -isystem $(VERILATED_DIR) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

MODEL_CORE := parameters channel link measure
MODEL_CORE_OBJECTS := $(MODEL_CORE:%=$(MODEL_BUILD)/%.o)
RTL_SOURCES := $(wildcard rtl/*.sv)

.PHONY: model model-test trace bathtub

model: $(MODEL_BUILD)/paceq_model $(MODEL_BUILD)/logic_bench

model-test: $(MODEL_BUILD)/model_test
	$(MODEL_BUILD)/model_test

# VERILATED LOGIC
# Verilator builds its own runtime here with the same portable flags as the model.
$(VERILATED_DIR)/Vpaceq_logic__ALL.a: $(RTL_SOURCES)
	rm -rf $(VERILATED_DIR)
	mkdir -p $(MODEL_BUILD)
	$(VERILATOR) --cc --build -j 2 --top-module paceq_logic -Mdir $(VERILATED_DIR) \
	  -Wno-fatal -CFLAGS "-O2 -std=c++17" $(RTL_SOURCES) >$(MODEL_BUILD)/verilator.log 2>&1 \
	  || { tail -40 $(MODEL_BUILD)/verilator.log; exit 1; }

# OBJECTS
$(MODEL_BUILD)/%.o: model/%.cpp model/*.hpp
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -c $< -o $@

$(MODEL_BUILD)/receiver.o $(MODEL_BUILD)/main.o: $(VERILATED_DIR)/Vpaceq_logic__ALL.a
$(MODEL_BUILD)/receiver.o $(MODEL_BUILD)/main.o: MODEL_CXXFLAGS += $(VERILATED_INCLUDES)

$(MODEL_BUILD)/logic_bench.o: tb/logic_bench.cpp model/*.hpp $(VERILATED_DIR)/Vpaceq_logic__ALL.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(VERILATED_INCLUDES) -Imodel -c $< -o $@

# PROGRAMS
VERILATED_LIBRARIES = $(VERILATED_DIR)/Vpaceq_logic__ALL.a $(VERILATED_DIR)/libverilated.a -pthread -latomic

$(MODEL_BUILD)/paceq_model: $(MODEL_BUILD)/main.o $(MODEL_BUILD)/receiver.o $(MODEL_CORE_OBJECTS)
	$(MODEL_CXX) -o $@ $^ $(VERILATED_LIBRARIES)

$(MODEL_BUILD)/logic_bench: $(MODEL_BUILD)/logic_bench.o $(MODEL_BUILD)/receiver.o $(MODEL_CORE_OBJECTS)
	$(MODEL_CXX) -o $@ $^ $(VERILATED_LIBRARIES)

$(MODEL_BUILD)/model_test: $(MODEL_BUILD)/model_test.o $(MODEL_CORE_OBJECTS)
	$(MODEL_CXX) -o $@ $^

# TRAINING TRACE
trace: $(MODEL_BUILD)/paceq_model
	$(MODEL_BUILD)/paceq_model --params model/params/tt.txt --trace-out $(MODEL_BUILD)/trace_tt.csv
	$(PYTHON) model/plot_trace.py $(MODEL_BUILD)/trace_tt.csv doc/figures/training_trace.png

# BATHTUB
# Model estimate at tt on the committed parameter file, with the noise and jitter of the stretch rows
bathtub: $(MODEL_BUILD)/paceq_model
	$(MODEL_BUILD)/paceq_model --params model/params/tt.txt --noise-mv 1 --jitter-ps 2 --bathtub-out $(MODEL_BUILD)/bathtub_tt.csv
	$(PYTHON) model/plot_bathtub.py $(MODEL_BUILD)/bathtub_tt.csv doc/figures/bathtub_tt.png \
	  "Bathtub at tt, link model on the extracted equaliser's block runs"
