# Draw the cz_array current-cell field in Magic from layout/cz_array.placement

source [pwd]/layout/placement.tcl
set sites [read_placement [pwd]/layout/cz_array.placement]
source [pwd]/layout/draw.tcl
open_cell cz_array

# A unit is a series stack of two pfet_01v8 of W unit_w and L unit_l (as
# scripts/gen_array.py sizes them), both gates on pbias: a source-side device
# from vdd to an inner node and a drain-side device from that node to the
# cell's drain track. Each device is the kit's generated cell, turned 90 degrees
# clockwise so that L runs along y. Turned, in um from its origin: diffusion
# from x = unit_x - unit_w / 2 to unit_x + unit_w / 2, a source or drain strip
# of metal1 across each end from |y| = unit_l / 2 + 0.03 to unit_l / 2 + 0.26
# (diffusion to unit_l / 2 + 0.29), and a metal1 gate strip from
# x = unit_x + unit_w / 2 + 0.205 to + 0.435 up to |y| = unit_l / 2 - 0.02,
# on poly that ends at |y| = unit_l / 2 and x = unit_x + unit_w / 2 + 0.485.
set unit_w 1.25
set unit_l 16
set unit [make_device pfet_01v8 [list w $unit_w l $unit_l nf 1 guard 0 topc 1 botc 0]]
set unit_x -0.18
set unit_left [expr {$unit_x - $unit_w / 2.0}]
set unit_right [expr {$unit_x + $unit_w / 2.0 + 0.51}]
set strip_inner [expr {$unit_l / 2.0 + 0.03}]
set strip_outer [expr {$unit_l / 2.0 + 0.26}]
set diff_end [expr {$unit_l / 2.0 + 0.29}]
set gate_x [expr {$unit_x + $unit_w / 2.0 + 0.32}]
set gate_end [expr {$unit_l / 2.0 - 0.02}]

# The two devices of a stack sit end to end, their diffusions 0.3 um apart
# (0.27 um is the least), and a metal1 strap across the gap joins the drain
# strip of one to the source strip of the other: the inner node. Their gate
# strips are joined by metal1 beside the strap, so that one via reaches pbias.
# Each gate is its own poly, so each extracts as a device of L unit_l.
set stack_gap 0.3
set stack_half [expr {$diff_end + $stack_gap / 2}]
set stack_outer [expr {$stack_half + $strip_outer}]

# Field pitch and edges
# Columns are counted from the left ring column (0) to the right ring column (25).
# An n-tap column sits in a wider gap between tile columns and outside each ring
# column, to keep every p-diffusion within 15 um of a tap (LU.3).
# A column leaves 1 um beside the diffusion for the gate strip and the spacing
# to the next unit. A row is a stack, with a 1.1 um vdd rail between the source
# strips of two rows (0.15 um over each) or 0.82 um between two drain ends.
set pitch_x [expr {$unit_w + 1.0}]
set rail_inner [expr {$stack_half + $unit_l / 2.0 + 0.15}]
set pitch_y [expr {2 * $rail_inner + 1.1}]
set columns 24
set rows 16
set tap_gap 1.2
proc column_x {column} {
    global pitch_x tap_gap
    set taps [expr {($column >= 7) + ($column >= 13) + ($column >= 19)}]
    return [expr {$column * $pitch_x + $taps * $tap_gap}]
}
proc tap_x {before} {
    global pitch_x tap_gap unit_left unit_right
    set left [expr {$before == 0 ? -$pitch_x - $tap_gap : [column_x [expr {$before - 1}]]}]
    set right [expr {$before == 26 ? [column_x 25] + $pitch_x + $tap_gap : [column_x $before]}]
    return [expr {($left + $unit_right + $right + $unit_left) / 2}]
}
set left_tap [tap_x 0]
set right_tap [tap_x 26]
set pbias_spine_x [expr {$left_tap - 2.0}]
set collector_x0 [expr {$right_tap + 2.5}]
set collector_pitch 1.0
set cascode_tap [expr {$collector_x0 + 19 * $collector_pitch + 2.2}]
set cascode_x [expr {$cascode_tap + 4.8}]
set pcas_x [expr {$cascode_x + 2.5}]
set in_x [expr {$cascode_x + 4.0}]
set port_x [expr {$cascode_x + 5.5}]

# Drain nets get tracks 0 to 9 and 11 to 20, pbias the middle one. The tracks
# run over the drain-side device, so that no drain stub crosses the inner strap:
# centred on the lower device of an even row and on the upper one of an odd row.
set nets {}
for {set cell 0} {$cell < 19} {incr cell} {
    lappend nets drain$cell
}
lappend nets dref
proc drain_y {row} {
    global pitch_y stack_half
    set drain_side [expr {$row % 2 == 0 ? -1 : 1}]
    return [expr {$row * $pitch_y + $drain_side * $stack_half}]
}
proc track_y {index} {
    if {$index >= 10} {
        incr index
    }
    return [expr {($index - 10) * 0.6}]
}
proc collector_x {index} {
    global collector_x0 collector_pitch
    return [expr {$collector_x0 + $index * $collector_pitch}]
}

# Units and dummies
# Rows are counted from the bottom ring row (0) to the top ring row (17). Even
# rows have their source at the top, odd rows at the bottom, so that each vdd
# rail serves two rows and the drains of the other rows face each other.
for {set row 0} {$row <= $rows + 1} {incr row} {
    set y [expr {$row * $pitch_y}]
    set drain_side [expr {$row % 2 == 0 ? -1 : 1}]
    set drain_y [drain_y $row]
    for {set column 0} {$column <= $columns + 1} {incr column} {
        set x [column_x $column]
        place $unit $x [expr {$y - $stack_half}] 90
        place $unit $x [expr {$y + $stack_half}] 90
        # inner strap, and the two gate strips joined
        rect metal1 [expr {$x + $unit_left}] [expr {$y - $stack_half + $strip_inner}] \
            [expr {$x + $unit_x + $unit_w / 2.0}] [expr {$y + $stack_half - $strip_inner}]
        rect metal1 [expr {$x + $gate_x - 0.115}] [expr {$y - $stack_half + $gate_end}] \
            [expr {$x + $gate_x + 0.115}] [expr {$y + $stack_half - $gate_end}]

        set owner S
        if {$row >= 1 && $row <= $rows && $column >= 1 && $column <= $columns} {
            set owner [lindex $sites [expr {$row - 1}] [expr {$column - 1}]]
        }

        # Dummies and the spare get source, inner node, drain and gate on vdd
        # and no via to pbias or a drain track.
        if {$owner eq "S"} {
            rect metal1 [expr {$x + $unit_x - 0.16}] [expr {$y - $stack_outer}] \
                [expr {$x + $unit_x + 0.16}] [expr {$y + $stack_outer}]
            rect metal1 [expr {$x + $unit_x}] [expr {$y + $stack_half + $gate_end - 0.18}] \
                [expr {$x + $gate_x + 0.115}] [expr {$y + $stack_outer}]
            continue
        }

        set net [expr {$owner eq "R" ? 19 : $owner}]
        set track [expr {$drain_y + [track_y $net]}]
        set strip [expr {$drain_y + $drain_side * $strip_outer}]
        rect metal1 [expr {$x + $unit_x - 0.16}] [expr {min($strip, $track - 0.19)}] \
            [expr {$x + $unit_x + 0.16}] [expr {max($strip, $track + 0.19)}]
        via via1 [expr {$x + $unit_x}] $track
        via via1 [expr {$x + $gate_x}] $drain_y
    }
}

# Drain tracks and the pbias line over each core row
set track_start [expr {[column_x 1] - 0.8}]
set core_end [expr {[column_x $columns] + $unit_right + 0.2}]
for {set row 1} {$row <= $rows} {incr row} {
    set y [drain_y $row]
    foreach net $nets index [lsearch -all $nets *] {
        set track [expr {$y + [track_y $index]}]
        set end [collector_x $index]
        rect metal2 $track_start [expr {$track - 0.16}] [expr {$end + 0.25}] [expr {$track + 0.16}]
        via via2 $end $track
    }
    rect metal2 [expr {$pbias_spine_x - 0.25}] [expr {$y - 0.16}] $core_end [expr {$y + 0.16}]
    via via2 $pbias_spine_x $y
}

# vdd rails between source-facing rows, joined by the tap columns
set field_bottom [expr {-$pitch_y / 2}]
set field_top [expr {($rows + 1.5) * $pitch_y}]
set vdd_left [expr {$left_tap - 1.2}]
set rail_end [expr {$cascode_tap + 0.5}]
for {set row 0} {$row <= $rows} {incr row 2} {
    set y [expr {$row * $pitch_y}]
    rect metal1 $vdd_left [expr {$y + $rail_inner}] $rail_end [expr {$y + $pitch_y - $rail_inner}]
}
rect metal1 $vdd_left $field_bottom $left_tap $field_top
foreach x [list $left_tap [tap_x 7] [tap_x 13] [tap_x 19] $right_tap $cascode_tap] {
    rect metal1 [expr {$x - 0.25}] $field_bottom [expr {$x + 0.25}] $field_top
    rect nsd [expr {$x - 0.25}] [expr {$field_bottom + 0.5}] [expr {$x + 0.25}] [expr {$field_top - 0.5}]
    rect locali [expr {$x - 0.2}] [expr {$field_bottom + 0.6}] [expr {$x + 0.2}] [expr {$field_top - 0.6}]
    rect nsc [expr {$x - 0.1}] [expr {$field_bottom + 0.7}] [expr {$x + 0.1}] [expr {$field_top - 0.7}]
    rect mcon [expr {$x - 0.1}] [expr {$field_bottom + 0.8}] [expr {$x + 0.1}] [expr {$field_top - 0.8}]
}
rect metal3 [expr {$pbias_spine_x - 0.25}] $field_bottom [expr {$pbias_spine_x + 0.25}] $field_top

# Cascodes at the right edge, cells first and then the reference
set cascodes {}
for {set cell 0} {$cell < 19} {incr cell} {
    set units [expr {$cell < 15 ? 16 : 1 << (18 - $cell)}]
    set width [expr {$units * 0.5}]
    set fingers [expr {$width >= 8 ? 2 : 1}]
    lappend cascodes $cell $width $fingers c$cell
}
for {set copy 0} {$copy < 8} {incr copy} {
    lappend cascodes 19 8.0 2 in
}

set source_y {}
set in_span {}
set step 10.6
set y [expr {$pitch_y / 2 + 1.5}]
foreach {net width fingers output} $cascodes {
    set finger_w [expr {$width / $fingers}]
    set cell [make_device pfet_01v8 [list w $finger_w l 0.5 nf $fingers guard 0 topc 1 botc 1]]
    place $cell $cascode_x $y
    set x $cascode_x
    set gate_y [expr {$y + $finger_w / 2 + 0.485}]

    # Two fingers share the middle strip as source and strap their outer drains
    # on metal2, because their bottom gate pads block a metal1 strap.
    if {$fingers == 2} {
        set source [list $x [expr {$y + 1.0}]]
        set drain_y [expr {$y - 1.0}]
        set drain_from [expr {$x - 0.79}]
        via via1 [expr {$x - 0.79}] $drain_y
        via via1 [expr {$x + 0.79}] $drain_y
        rect metal1 [expr {$x - 0.625}] [expr {$gate_y - 0.28}] [expr {$x + 0.625}] [expr {$gate_y - 0.05}]
    } else {
        set source [list [expr {$x - 0.395}] $y]
        set drain_y $y
        set drain_from [expr {$x + 0.395}]
        via via1 $drain_from $drain_y
    }
    set end [expr {$output eq "in" ? $in_x : $port_x}]
    rect metal2 [expr {$drain_from - 0.19}] [expr {$drain_y - 0.19}] [expr {$end + 0.2}] [expr {$drain_y + 0.19}]
    if {$output eq "in"} {
        via via2 $in_x $drain_y
        lappend in_span $drain_y
    } else {
        # c0 is port 5
        label_at $output metal2 [expr {$port_x + 0.1}] $drain_y [expr {$net + 5}]
    }

    lassign $source source_x source_y_here
    foreach kind {via1 via2 via3} {
        via $kind $source_x $source_y_here
    }
    set collector [collector_x $net]
    rect metal4 [expr {$collector - 0.22}] [expr {$source_y_here - 0.22}] [expr {$source_x + 0.22}] [expr {$source_y_here + 0.22}]
    via via3 $collector $source_y_here
    dict lappend source_y $net $source_y_here

    via via1 $x $gate_y
    rect metal2 [expr {$x - 0.19}] [expr {$gate_y - 0.19}] [expr {$pcas_x + 0.2}] [expr {$gate_y + 0.19}]
    via via2 $pcas_x $gate_y

    set y [expr {$y + $step}]
}
set cascode_top [expr {$y - $step + 3.5}]

# Collectors gather each drain net's tracks and feed its cascode
set first_track [expr {[drain_y 1] + [track_y 0]}]
set last_track [expr {[drain_y $rows] + [track_y 19]}]
foreach net $nets index [lsearch -all $nets *] {
    set ys [concat [dict get $source_y $index] $first_track $last_track]
    set x [collector_x $index]
    rect metal3 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    # benches probe these inner nets
    label_at $net metal3 $x [expr {$first_track + 1.0}]
}
rect metal3 [expr {$pcas_x - 0.25}] [expr {$pitch_y / 2}] [expr {$pcas_x + 0.25}] $cascode_top
rect metal3 [expr {$in_x - 0.25}] [expr {[tcl::mathfunc::min {*}$in_span] - 0.3}] \
    [expr {$in_x + 0.25}] [expr {[tcl::mathfunc::max {*}$in_span] + 0.3}]

# One well for the field, the taps and the cascodes
rect nwell [expr {$vdd_left - 0.3}] [expr {-$pitch_y / 2 - 1.0}] [expr {$cascode_x + 1.6}] [expr {$field_top + 1.0}]

# Ports in the schematic order
set middle [expr {($rows + 1) * $pitch_y / 2}]
label_at vdd metal1 [expr {$vdd_left + 0.5}] $middle 1
label_at pbias metal3 $pbias_spine_x $middle 2
label_at pcas metal3 $pcas_x [expr {$pitch_y / 2 + 0.5}] 3
label_at in metal3 $in_x [expr {[tcl::mathfunc::min {*}$in_span] + 0.5}] 4

close_cell
quit -noprompt
