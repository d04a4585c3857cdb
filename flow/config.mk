FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)

export DESIGN_NAME = paceq_logic
export DESIGN_NICKNAME = paceq_logic
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc

# Mapped full adders make slow ripple chains in the vote counts.
export ADDER_MAP_FILE :=

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# A free site on each side of every cell. Pin access then has no rows of
# abutting cells to solve together, which took about 160 s of each of its runs.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Port buffering otherwise picks clkdlybuf4s15_1, 0.5 ns at the slow corner on
# each side of the combinational register read.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# ROUTING
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl
# Clock nets may use met2, so that each flop's clock pin is not reached by a
# via stack from met3 through the pin-access layers.
export MIN_CLK_ROUTING_LAYER = met2

# Global routing has found every pin's access points already. The detailed
# router's own search took as long again and gave the same first pass, so it
# is skipped. The stock antenna repair would reroute with the same arguments
# and stop at the new diodes, which have no access points yet, so the repair
# runs from antenna.tcl instead.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_SOURCES)/antenna.tcl

# REPAIR
# Setup is repaired to 0.3 ns of margin. The rx ports hold with about 0.08 ns
# at the fast corner without delay cells, so a hold margin of 0.1 ns put delay
# cells of 1 ns at the slow corner on them, which the half-period setup path
# from clk200 falling cannot afford.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.05
export OR_SEED = 1
