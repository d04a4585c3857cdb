# AMI LIBRARIES
# zig from the ziglang package builds the Linux library against glibc 2.17 with its own libc++
# linked in, and Debian's mingw-w64 builds the Windows DLL with libstdc++ and winpthread linked in,
# so neither needs a C++ runtime on the board team's host. zig could build the DLL too, but it
# compiles the whole mingw runtime first, four times the CPU of the rest of the build. Each target
# compiles the core, the logic and Verilator's runtime into its own folder, never reusing the
# model's objects.
# This file is read before model.mk, so it takes none of that file's variables.
AMI_BUILD ?= build/ami
AMI_KIT ?= build/ami-kit/paceq_rx
AMI_VERILATOR ?= verilator
AMI_ZIG_CACHE := $(abspath build/zig-cache)
AMI_ZIG = ZIG_GLOBAL_CACHE_DIR=$(AMI_ZIG_CACHE)/global ZIG_LOCAL_CACHE_DIR=$(AMI_ZIG_CACHE)/local $(PYTHON) -m ziglang
AMI_MINGW ?= x86_64-w64-mingw32-g++-posix
AMI_RTL := $(wildcard rtl/*.sv)
AMI_VERILATED_DIR := $(AMI_BUILD)/logic
AMI_VERILATOR_ROOT := $(shell $(AMI_VERILATOR) --getenv VERILATOR_ROOT)
AMI_RUNTIME := $(AMI_VERILATOR_ROOT)/include

AMI_LINUX := $(AMI_BUILD)/linux
AMI_WINDOWS := $(AMI_BUILD)/windows
AMI_LINUX_TARGET := -target x86_64-linux-gnu.2.17

# Verilator's own defines for a model without trace, coverage or timing. The time comes from
# the context because a PE library cannot leave sc_time_stamp as a weak undefined symbol.
AMI_FLAGS := -O2 -g0 -std=c++17 -fvisibility=hidden -DVERILATOR=1 -DVM_COVERAGE=0 -DVM_SC=0 -DVM_TIMING=0 \
  -DVM_TRACE=0 -DVM_TRACE_FST=0 -DVM_TRACE_VCD=0 -DVM_TRACE_SAIF=0 -DVL_TIME_CONTEXT \
  -isystem $(AMI_VERILATED_DIR) -isystem $(AMI_RUNTIME) -isystem $(AMI_RUNTIME)/vltstd
AMI_WARNINGS := -Wall -Wextra -Wno-unused-parameter
AMI_LINUX_FLAGS := $(AMI_LINUX_TARGET) $(AMI_FLAGS) -fPIC
AMI_WINDOWS_FLAGS := $(AMI_FLAGS) -D_USE_MATH_DEFINES

AMI_CORE := parameters channel link measure receiver ami
AMI_UNITS := $(AMI_CORE) logic verilated verilated_threads
AMI_SHIPPED := $(AMI_BUILD)/paceq_rx.ami $(patsubst ibis/%,$(AMI_BUILD)/%,$(wildcard ibis/paceq_rx_*.params))
AMI_KIT_PARAMS := $(foreach corner,tt ss_hot ss_cold ff_cold,ibis/paceq_rx_$(corner).params)

.PHONY: ami ami-kit

ami: $(AMI_BUILD)/libpaceq_rx.so $(AMI_BUILD)/paceq_rx.dll $(AMI_SHIPPED)

# VERILATED LOGIC
# One file includes every generated class, as Verilator's own serial build does.
$(AMI_VERILATED_DIR)/logic.cpp: $(AMI_RTL)
	rm -rf $(AMI_VERILATED_DIR)
	mkdir -p $(AMI_BUILD)
	$(AMI_VERILATOR) --cc --top-module paceq_logic -Mdir $(AMI_VERILATED_DIR) -Wno-fatal $(AMI_RTL) \
	  >$(AMI_BUILD)/verilator.log 2>&1 || { tail -40 $(AMI_BUILD)/verilator.log; exit 1; }
	cd $(AMI_VERILATED_DIR) && for file in Vpaceq_logic*.cpp; do echo "#include \"$$file\""; done >logic.cpp.new
	mv $(AMI_VERILATED_DIR)/logic.cpp.new $@

# OBJECTS
$(AMI_LINUX)/%.o: model/%.cpp model/*.hpp $(AMI_VERILATED_DIR)/logic.cpp
	@mkdir -p $(@D)
	$(AMI_ZIG) c++ $(AMI_LINUX_FLAGS) $(AMI_WARNINGS) -Imodel -c $< -o $@

$(AMI_WINDOWS)/%.o: model/%.cpp model/*.hpp $(AMI_VERILATED_DIR)/logic.cpp
	@mkdir -p $(@D)
	$(AMI_MINGW) $(AMI_WINDOWS_FLAGS) $(AMI_WARNINGS) -Imodel -c $< -o $@

$(AMI_LINUX)/logic.o: $(AMI_VERILATED_DIR)/logic.cpp
	@mkdir -p $(@D)
	$(AMI_ZIG) c++ $(AMI_LINUX_FLAGS) -c $< -o $@

$(AMI_WINDOWS)/logic.o: $(AMI_VERILATED_DIR)/logic.cpp
	@mkdir -p $(@D)
	$(AMI_MINGW) $(AMI_WINDOWS_FLAGS) -c $< -o $@

$(AMI_LINUX)/%.o: $(AMI_RUNTIME)/%.cpp $(AMI_VERILATED_DIR)/logic.cpp
	@mkdir -p $(@D)
	$(AMI_ZIG) c++ $(AMI_LINUX_FLAGS) -c $< -o $@

$(AMI_WINDOWS)/%.o: $(AMI_RUNTIME)/%.cpp $(AMI_VERILATED_DIR)/logic.cpp
	@mkdir -p $(@D)
	$(AMI_MINGW) $(AMI_WINDOWS_FLAGS) -c $< -o $@

# LIBRARIES
# zig links its own libc++ statically. The Linux library exports the three AMI functions alone
# through a version script, so the C++ runtime's operators stay inside it.
$(AMI_BUILD)/libpaceq_rx.so: $(AMI_UNITS:%=$(AMI_LINUX)/%.o)
	printf '{\n  global: AMI_Init; AMI_GetWave; AMI_Close;\n  local: *;\n};\n' >$(AMI_LINUX)/exports.map
	$(AMI_ZIG) c++ $(AMI_LINUX_TARGET) -O2 -g0 -s -shared -o $@ $^ -Wl,-z,defs \
	  -Wl,--version-script=$(AMI_LINUX)/exports.map

# Only the functions marked dllexport are exported, so the static runtimes stay inside.
$(AMI_BUILD)/paceq_rx.dll: $(AMI_UNITS:%=$(AMI_WINDOWS)/%.o)
	$(AMI_MINGW) -O2 -s -shared -static -static-libgcc -static-libstdc++ -o $@ $^

$(AMI_BUILD)/%.ami: ibis/%.ami
	@mkdir -p $(AMI_BUILD)
	cp $< $@

$(AMI_BUILD)/%.params: ibis/%.params
	@mkdir -p $(AMI_BUILD)
	cp $< $@

# KIT
# The folder a board team receives, laid anew each time so no file of an earlier build remains.
ami-kit: $(AMI_BUILD)/libpaceq_rx.so $(AMI_BUILD)/paceq_rx.dll
	rm -rf $(AMI_KIT)
	mkdir -p $(AMI_KIT)
	cp ibis/paceq_rx.ibs ibis/paceq_rx.ami $(AMI_KIT_PARAMS) $(wildcard ibis/paceq_rx_tc_*) $^ $(AMI_KIT)/
