# cz_search on sky130hd, read by the stock OpenROAD flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cz_search
export DESIGN_NICKNAME = cz_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cz_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/cz_search.sdc

# Repair against the slow and fast ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# The search sits in AB-1's logic and not in the DAC's macro, so the flow
# sizes the die and places the pins.
export CORE_UTILIZATION = 40

# The port delays follow the clock tree, so the repair after the tree reads
# the constraints again (flow/cz_search_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/cz_search_cts.tcl
export CZ_SEARCH_SDC = $(FLOW_DIR)/cz_search.sdc

export NUM_CORES = 1
