# cz_decoder on sky130hd, read by the stock OpenROAD flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cz_decoder
export DESIGN_NICKNAME = cz_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cz_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair against the slow and fast ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# The die is as wide as the switch row's 38 gate pads, which its gate pins
# face one for one (flow/pins.tcl)
export DIE_AREA = 0 0 60 50
export CORE_AREA = 5.52 5.44 54.74 43.52
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# The benches, the layout and its LVS share the routed netlist, so only the
# inputs get a buffer, the smallest one: a delay buffer on every pin added
# some 500 transistors to every SPICE run. An input buffer still keeps the
# outputs that follow a code bit off the input pins.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

export NUM_CORES = 1
