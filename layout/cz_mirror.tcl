# Draw the cz_mirror gate-line buffer, its compensation and the cascode bias in Magic

source [pwd]/layout/draw.tcl
open_cell cz_mirror

# Floor plan
# The MIM block fills the left, the two resistors stand to its right with the
# sink row under them, and the follower and the cascode diode sit in a column
# beside. vss runs along the bottom edge, vdd along the top, and the signal pads
# on the right edge.
set width 115.4
set height 104.0
set pad_left [expr {$width - 1.2}]

proc pad {name y port} {
    global pad_left width
    rect metal2 $pad_left [expr {$y - 0.6}] $width [expr {$y + 0.6}]
    label_at $name metal2 [expr {$pad_left + 0.6}] $y $port
}

proc hwire {layer x1 x2 y {half 0.15}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Rails
set vss_top 1.4
set vdd_bottom 102.6
set vdd_y 103.3
rect metal1 0 0 $width $vss_top
rect metal2 0 $vdd_bottom $width $height

# Compensation capacitor, nine 30 x 30 units
# The generator joins each column's plates on metal4 but not the columns: the
# bottom plates (vdd) are joined on metal3 across the column gaps, the top
# plates (comp) by a metal4 bar under the block.
set mim_x 49.6
set mim_y 52.0
place [make_device cap_mim_m3_1 {w 30 l 30 nx 3 ny 3}] $mim_x $mim_y
set plate_edge 46.8
set column_end 47.4
foreach gap {-16.53 16.53} {
    set x [expr {$mim_x + $gap}]
    rect metal3 [expr {$x - 0.6}] [expr {$mim_y - $plate_edge}] [expr {$x + 0.6}] [expr {$mim_y + $plate_edge}]
    rect metal3 [expr {$x - 0.6}] [expr {$mim_y + $plate_edge - 1.0}] [expr {$x + 0.6}] $height
    via via2 $x $vdd_y
}
set comp_bar_y 3.5
set top_columns {-33.79 -0.73 32.33}
foreach column $top_columns {
    set x [expr {$mim_x + $column}]
    rect metal4 [expr {$x - 0.26}] [expr {$comp_bar_y - 0.7}] [expr {$x + 0.26}] [expr {$mim_y - $column_end + 0.4}]
}

# Resistors
# Rcomp is two 55 um stripes joined at the top, with comp and in at the
# bottom. Rcas is four 47.5 um stripes in series with vdd and pcas_source at
# the top; LVS merges the segments.
set rcomp_x 100.6
set rcomp_y 72.5
set rcas_x 104.4
set rcas_y 72.7
place [make_device res_high_po_0p35 {l 55 nx 2 guard 1 viagl 100 viagr 100}] $rcomp_x $rcomp_y
place [make_device res_high_po_0p35 {l 47.5 nx 4 guard 1 viagl 100 viagr 100}] $rcas_x $rcas_y

# stripe ends as {inner outer} distance from the resistor's centre
set rcomp_pad {27.475 29.52}
set rcas_pad {23.725 25.77}
proc join_stripes {x1 x2 y pad sign} {
    lassign $pad inner outer
    rect metal1 [expr {$x1 - 0.125}] [expr {$y + $sign * $inner}] [expr {$x2 + 0.125}] [expr {$y + $sign * $outer}]
}
set comp_x [expr {$rcomp_x - 0.415}]
set in_x [expr {$rcomp_x + 0.415}]
join_stripes $comp_x $in_x $rcomp_y $rcomp_pad 1
set rcas_stripes [lmap offset {-1.245 -0.415 0.415 1.245} {expr {$rcas_x + $offset}}]
lassign $rcas_stripes rcas_0 rcas_1 rcas_2 rcas_3
join_stripes $rcas_0 $rcas_1 $rcas_y $rcas_pad -1
join_stripes $rcas_1 $rcas_2 $rcas_y $rcas_pad 1
join_stripes $rcas_2 $rcas_3 $rcas_y $rcas_pad -1

# Rcas to vdd
set rcas_top [expr {$rcas_y + [lindex $rcas_pad 1]}]
vwire metal1 $rcas_0 [expr {$rcas_top - 0.5}] [expr {$vdd_y + 0.2}] 0.125
via via1 $rcas_0 $vdd_y

# comp down to the bar
set rcomp_bottom [expr {$rcomp_y - [lindex $rcomp_pad 1]}]
set comp_turn 41.5
vwire metal1 $comp_x $comp_turn [expr {$rcomp_bottom + 0.5}]
via via1 $comp_x $comp_turn
via via2 $comp_x $comp_turn
vwire metal3 $comp_x $comp_bar_y $comp_turn 0.2
via via3 $comp_x $comp_bar_y
rect metal4 [expr {$mim_x + [lindex $top_columns 0] - 0.26}] [expr {$comp_bar_y - 0.7}] \
    [expr {$comp_x + 0.3}] [expr {$comp_bar_y + 0.7}]

# in from Rcomp to its pad
set in_y 44.5
via via1 $in_x $in_y
hwire metal2 $in_x $pad_left $in_y

# Guard rings of both resistors to the vss rail
set rcomp_ring [expr {$rcomp_x - 1.155}]
vwire metal1 $rcomp_ring 0.5 [expr {$rcomp_y - 29.0}] 0.17
set rcas_bottom [expr {$rcas_y - 26.4}]
rect metal1 [expr {$rcomp_x + 1.07}] [expr {$rcas_bottom - 0.2}] [expr {$rcas_x - 1.9}] [expr {$rcas_bottom + 0.2}]

# Sink row
# Msink's five fingers and Mcas_sink, all 2/4, in one line with a dummy at each
# end. The row runs upward, so sources face the left ring and drains the right.
# Each unit keeps its own ring, joined to the next on metal1 along both sides,
# because overlapping rings cut their contacts off the common grid.
set row_x 104.0
set row_first 5.5
set row_pitch 4.3
set row {dummy sink sink cas sink sink sink dummy}
set unit [make_device nfet_01v8 {w 2 l 4 nf 1 guard 1 viagl 100 viagr 100}]
set strip 2.145
set ring 2.715
set pbias_x 110.8
set nbias_x 100.6
set pcas_x 113.6
set nbias_y 2.4
set pbias_span {}
set nbias_span {}
foreach owner $row index [lsearch -all $row *] {
    set y [expr {$row_first + $index * $row_pitch}]
    place $unit $row_x $y
    set source [expr {$row_x - $strip}]
    set drain [expr {$row_x + $strip}]
    rect metal1 [expr {$row_x - $ring - 0.09}] [expr {$y - 0.6}] [expr {$source + 0.13}] [expr {$y + 0.6}]
    set gate_y [expr {$y + 1.275}]
    switch $owner {
        dummy {
            rect metal1 [expr {$drain - 0.13}] [expr {$y - 0.6}] [expr {$row_x + $ring + 0.09}] [expr {$y + 0.6}]
            rect metal1 [expr {$source - 0.13}] [expr {$y + 0.8}] [expr {$row_x - 1.8}] [expr {$y + 1.39}]
            continue
        }
        sink {
            via via1 $drain $y
            hwire metal2 $drain $pbias_x $y
            lappend pbias_span $y
        }
        cas {
            via via1 $drain $y
            via via2 $drain $y
            hwire metal3 $drain [expr {$pcas_x + 0.2}] $y 0.2
            set cas_y $y
        }
    }
    via via1 $row_x $gate_y
    hwire metal2 $nbias_x $row_x $gate_y
    lappend nbias_span $gate_y
}
set row_bottom [expr {$row_first - 1.8}]
set row_top [expr {$row_first + 7 * $row_pitch + 1.8}]
foreach side {-1 1} {
    set x [expr {$row_x + $side * $ring}]
    vwire metal1 $x $row_bottom $row_top 0.115
}
vwire metal1 [expr {$row_x - $ring}] 0.5 [expr {$row_bottom + 0.5}] 0.115

# nbias from the gates to its pad along the bottom
vwire metal2 $nbias_x $nbias_y [tcl::mathfunc::max {*}$nbias_span]
hwire metal2 $nbias_x $pad_left $nbias_y

# Follower
# Drain on the left strip to vdd by metal3, source on the right strip to
# pbias, gate up to the inbuf pad. Its ring is tied to the row's right ring bar.
set follower_x 108.0
set follower_y 41.0
place [make_device nfet_03v3_nvt {w 0.42 l 0.8 nf 1 guard 1 viagb 100}] $follower_x $follower_y
set follower_drain [expr {$follower_x - 0.545}]
set follower_source [expr {$follower_x + 0.545}]
via via1 $follower_drain $follower_y
via via2 $follower_drain $follower_y
vwire metal3 $follower_drain $follower_y $height 0.25
via via2 $follower_drain $vdd_y
via via1 $follower_source $follower_y
hwire metal2 $follower_source $pbias_x $follower_y
set inbuf_y 43.0
set follower_gate [expr {$follower_y + 0.485}]
via via1 $follower_x $follower_gate
vwire metal2 $follower_x $follower_gate $inbuf_y
hwire metal2 $follower_x $pad_left $inbuf_y
rect metal1 [expr {$row_x + 2.5}] [expr {$row_top - 0.5}] [expr {$follower_x - 0.8}] [expr {$follower_y - 1.1}]

# pbias bus from the sinks to the follower and its pad
set pbias_y 34.0
vwire metal2 $pbias_x [tcl::mathfunc::min {*}$pbias_span] $follower_y
hwire metal2 $pbias_x $pad_left $pbias_y

# Cascode diode Mcas_bias
# Strips 0 and 2 are pcas_source, strips 1 and 3 pcas, and the gate pads are
# joined above the fingers and tied to strips 1 and 3.
set diode_x 110.5
set diode_y 92.0
place [make_device pfet_01v8 {w 8 l 0.5 nf 3 guard 1 viagt 100}] $diode_x $diode_y
set diode_strips [lmap offset {-1.185 -0.395 0.395 1.185} {expr {$diode_x + $offset}}]
lassign $diode_strips strip_0 strip_1 strip_2 strip_3
rect metal1 [expr {$diode_x - 1.02}] [expr {$diode_y + 4.205}] [expr {$strip_3 + 0.115}] [expr {$diode_y + 4.435}]
rect metal1 [expr {$strip_1 - 0.115}] [expr {$diode_y + 3.9}] [expr {$strip_1 + 0.115}] [expr {$diode_y + 4.3}]
rect metal1 [expr {$strip_3 - 0.115}] [expr {$diode_y + 3.9}] [expr {$strip_3 + 0.115}] [expr {$diode_y + 4.435}]
set source_y [expr {$diode_y - 2.0}]
set pcas_y [expr {$diode_y + 2.0}]
foreach x [list $strip_0 $strip_2] {
    via via1 $x $source_y
}
foreach x [list $strip_1 $strip_3] {
    via via1 $x $pcas_y
}

# pcas_source from the top of Rcas
set turn_x 108.0
set rcas_tap [expr {$rcas_y + 24.75}]
via via1 $rcas_3 $rcas_tap
hwire metal2 $rcas_3 $turn_x $rcas_tap
vwire metal2 $turn_x $source_y $rcas_tap
hwire metal2 $turn_x [expr {$strip_2 + 0.19}] $source_y

# pcas to its pad, and down to Mcas_sink
hwire metal2 [expr {$strip_1 - 0.19}] $width $pcas_y
via via2 $pcas_x $pcas_y
vwire metal3 $pcas_x [expr {$cas_y - 0.2}] $pcas_y 0.2

# Body ring of the diode to vdd
rect metal1 [expr {$diode_x - 0.5}] [expr {$diode_y + 4.7}] [expr {$diode_x + 0.5}] [expr {$vdd_y + 0.2}]
via via1 $diode_x $vdd_y

# Ports in the schematic order
label_at vdd metal2 [expr {$width - 1.0}] $vdd_y 1
label_at vss metal1 [expr {$width - 1.0}] 0.7 2
pad nbias $nbias_y 3
pad in $in_y 4
pad inbuf $inbuf_y 5
pad pbias $pbias_y 6
pad pcas $pcas_y 7

close_cell
quit -noprompt
