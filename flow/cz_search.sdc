# cz_search timing on AB-1's 1 MHz clock

current_design cz_search

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# AB-1 drive, and the decoder's input buffer with the route to the DAC
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5% derate on every cell and wire delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the mean clock arrival at our registers, which is
# where AB-1's registers on the same tree are clocked too. Before the tree
# is built this is the clock's edge itself.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set ports [all_inputs -no_clocks]

# start, sample and sample_valid come from AB-1's registers. Their clock to
# output and the route across AB-1 get a fifth of the period.
# rst_n is asserted at any time, but AB-1 releases it from a register on clk,
# so its release is timed for recovery and removal like a data input.
set_input_delay {*}$outside -max [expr {0.2 * $period}] $ports
set_input_delay {*}$outside -min 0 $ports

# code and range feed the decoder, whose delay and the DAC's settling the
# search waits out in whole cycles, and done goes to an AB-1 register. A
# fifth of the period is kept for that route and setup.
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
