# cz_decoder timing against a virtual clock

current_design cz_decoder

# AB-1 changes the code at most once per DAC settling time (5 us), since a
# search waits for the bridge voltage before its next step. The decoder has no
# clock of its own, so we time code and range to the switch gates against a
# virtual clock of 100 ns, 2% of that interval, so that its delay stays small
# beside the settling of the DAC.
set period 100.0
create_clock -name code_clock -period $period

# AB-1's register and route take a fifth of the period, as does the margin at
# the switches
set_input_delay -max [expr {0.2 * $period}] -clock code_clock [all_inputs]
set_input_delay -min 0 -clock code_clock [all_inputs]
set_output_delay -max [expr {0.2 * $period}] -clock code_clock [all_outputs]
set_output_delay -min 0 -clock code_clock [all_outputs]

# AB-1 drive, and a steering switch gate of about 15 fF (W 3 um, L 0.5 um)
# with its short route in the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5% derate on every cell and wire delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
