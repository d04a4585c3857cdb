# AMI LIBRARY
# The library links its own position-independent build of the core and the logic, so the
# model's objects are never rebuilt with -fPIC.
# This file is read before model.mk, so it takes none of that file's variables.
AMI_BUILD ?= build/ami
AMI_VERILATOR ?= verilator
AMI_CXX ?= g++
AMI_RTL := $(wildcard rtl/*.sv)
AMI_CXXFLAGS := -O2 -std=c++17 -fPIC -fvisibility=hidden -Wall -Wextra -Wno-unused-parameter
AMI_VERILATED_DIR := $(AMI_BUILD)/logic
AMI_VERILATOR_ROOT = $(shell $(AMI_VERILATOR) --getenv VERILATOR_ROOT)
AMI_VERILATED_INCLUDES = -isystem $(AMI_VERILATED_DIR) -isystem $(AMI_VERILATOR_ROOT)/include \
  -isystem $(AMI_VERILATOR_ROOT)/include/vltstd

AMI_CORE := parameters channel link measure receiver ami
AMI_OBJECTS := $(AMI_CORE:%=$(AMI_BUILD)/%.o)
AMI_SHIPPED := $(AMI_BUILD)/paceq_rx.ami $(patsubst ibis/%,$(AMI_BUILD)/%,$(wildcard ibis/paceq_rx_*.params))

.PHONY: ami

ami: $(AMI_BUILD)/libpaceq_rx.so $(AMI_SHIPPED)

# VERILATED LOGIC
$(AMI_VERILATED_DIR)/Vpaceq_logic__ALL.a: $(AMI_RTL)
	rm -rf $(AMI_VERILATED_DIR)
	mkdir -p $(AMI_BUILD)
	$(AMI_VERILATOR) --cc --build -j 2 --top-module paceq_logic -Mdir $(AMI_VERILATED_DIR) \
	  -Wno-fatal -CFLAGS "-O2 -std=c++17 -fPIC" $(AMI_RTL) >$(AMI_BUILD)/verilator.log 2>&1 \
	  || { tail -40 $(AMI_BUILD)/verilator.log; exit 1; }

# OBJECTS
$(AMI_BUILD)/%.o: model/%.cpp model/*.hpp $(AMI_VERILATED_DIR)/Vpaceq_logic__ALL.a
	@mkdir -p $(AMI_BUILD)
	$(AMI_CXX) $(AMI_CXXFLAGS) $(AMI_VERILATED_INCLUDES) -Imodel -c $< -o $@

# LIBRARY AND SHIPPED FILES
# Only the three AMI functions are exported; the static archives stay hidden.
$(AMI_BUILD)/libpaceq_rx.so: $(AMI_OBJECTS)
	$(AMI_CXX) -shared -o $@ $^ $(AMI_VERILATED_DIR)/Vpaceq_logic__ALL.a $(AMI_VERILATED_DIR)/libverilated.a \
	  -Wl,--exclude-libs,ALL -Wl,-z,defs -pthread -latomic -ldl

$(AMI_BUILD)/%.ami: ibis/%.ami
	@mkdir -p $(AMI_BUILD)
	cp $< $@

$(AMI_BUILD)/%.params: ibis/%.params
	@mkdir -p $(AMI_BUILD)
	cp $< $@
