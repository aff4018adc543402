# Violations, corner slack and size of a routed design

set work $::env(FLOW_WORK)
set design $::env(FLOW_DESIGN)
set results $work/results/sky130hd/$design/base
set reports $work/reports/sky130hd/$design/base
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set sdc $::env(FLOW_SDC)

# The kit's slow and fast Liberty nearest the supply ends (1.60 V for 1.62 V,
# 1.95 V for 1.98 V), each at -40 C and at 100 C for the 85 C end
set corners {
  ss_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
  ss_hot  sky130_fd_sc_hd__ss_100C_1v60.lib
  ff_cold sky130_fd_sc_hd__ff_n40C_1v95.lib
  ff_hot  sky130_fd_sc_hd__ff_100C_1v95.lib
}

read_db $results/6_final.odb
define_corners {*}[dict keys $corners]
dict for {corner lib} $corners {
  read_liberty -corner $corner $libs/$lib
}
read_spef $results/6_final.spef

# The tree is built, so the constraints propagate the clock and count the
# port delays from its mean arrival. The reset's release is timed by
# recovery and removal checks.
set ::clock_tree_built 1
set ::sta_recovery_removal_checks_enabled 1
read_sdc $sdc

# routing and placement
set drc_report $reports/5_route_drc.rpt
if {![file exists $drc_report]} {
  error "no detailed routing report $drc_report"
}
set handle [open $drc_report]
set drc [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle

set antenna [check_antennas]

set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial]} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

set placement 0
if {[catch {check_placement -verbose} message]} {
  puts "placement check failed: $message"
  set placement 1
}

puts "routing: $drc DRC, $antenna antenna, $unrouted unrouted, placement check $placement"
set violations [expr {$drc + $antenna + $unrouted + $placement}]

# Every port must be timed, or a slack could come out of fewer paths. A clock
# port is no data input, but its clock must reach every register.
set clock_ports {}
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    lappend clock_ports [get_full_name $source]
  }
}
foreach pin [all_registers -clock_pins] {
  if {[llength [get_property $pin clocks]] == 0} {
    error "register pin [get_full_name $pin] has no clock"
  }
}
foreach port [get_ports -filter "direction == output"] {
  if {[llength [find_timing_paths -to $port -path_delay min_max]] == 0} {
    error "output [get_name $port] has no constrained path"
  }
}
foreach port [get_ports -filter "direction == input"] {
  if {[get_full_name $port] in $clock_ports} continue
  if {[llength [find_timing_paths -from $port -path_delay min_max]] == 0} {
    error "input [get_name $port] has no constrained path"
  }
}

# slack at each corner
set setup inf
set hold inf
foreach corner [dict keys $corners] {
  set corner_setup [worst_slack -corner $corner -max]
  set corner_hold [worst_slack -corner $corner -min]
  puts [format "%-8s setup %.3f ns, hold %.3f ns" $corner $corner_setup $corner_hold]
  set setup [expr {min($setup, $corner_setup)}]
  set hold [expr {min($hold, $corner_hold)}]
}
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
  error "no timed path at some corner"
}

# die and standard-cell area, taps and fillers included, and the cells without them
set microns [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $microns / $microns}]
set cell_area 0.0
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}]
  if {![regexp {__(fill|tap|decap)} [$master getName]]} {
    incr cells
  }
}

puts "violations = $violations"
puts [format "die_area_um2 = %.1f" $die_area]
puts [format "cell_area_um2 = %.1f" $cell_area]
puts "cells = $cells"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
