# Assemble the catchzero macro in Magic from the drawn leaves and the routed decoder
#
# The field sits at its own origin, so every number below is in the field's
# um. Wires are straight segments: horizontal ones mostly on metal3, vertical
# ones on metal2 or metal4, so that a crossing never needs a via. Over the
# field only metal4 is free, and only above y = 296 um.

source [pwd]/layout/draw.tcl
set routed [pwd]/build/layout/cz_decoder_routed
open_cell catchzero

# routed decoder, kept as the flow wrote it
gds readonly true
gds rescale false
gds read $routed.gds
load catchzero

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# a wire through corner points, on one layer
proc route {layer width args} {
    set points $args
    for {set index 0} {$index + 3 < [llength $points]} {incr index 2} {
        lassign [lrange $points $index [expr {$index + 3}]] x1 y1 x2 y2
        wire $layer $width $x1 $y1 $x2 $y2
    }
}

# vias from one metal up to another at one point
proc stack {x y from to} {
    set cuts {1 via1 2 via2 3 via3}
    for {set level $from} {$level < $to} {incr level} {
        via [dict get $cuts $level] $x $y
    }
}

# port numbers in the order of the catchzero subcircuit
set port_order {vdd vss vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn}
proc port_label {net layer x y} {
    global port_order
    label_at $net $layer $x $y [expr {[lsearch $port_order $net] + 1}]
}

# Leaves
# vi is turned upside down so that its top pins face the decoder, and the
# mirror left to right so that its pins face the field.
place cz_array 0 0
set steer_x 110.0
set steer_y 218.5
place cz_steer $steer_x $steer_y
set decoder_x 110.0
set decoder_y 226.0
place cz_decoder $decoder_x $decoder_y
set vi_x 140.0
set vi_y 361.3
place cz_vi $vi_x $vi_y v
set mirror_x 310.4
set mirror_y 290.0
place cz_mirror $mirror_x $mirror_y h
set ota_x 110.0
set ota_y 430.0
place cz_ota $ota_x $ota_y

# Supply rings, vdd inside vss
# Sides run on metal3 along x and metal4 along y, so a supply stub that
# reaches a ring on metal4 from above or below crosses the inner ring freely.
set rings {vdd {-9.0 -25.0 398.0 608.0} vss {-13.0 -29.0 402.0 612.0}}
set ring_width 2.0
dict for {net box} $rings {
    lassign $box left bottom right upper
    set inner_left [expr {$left + $ring_width}]
    set inner_bottom [expr {$bottom + $ring_width}]
    set inner_right [expr {$right - $ring_width}]
    set inner_upper [expr {$upper - $ring_width}]
    rect metal3 $left $bottom $right $inner_bottom
    rect metal3 $left $inner_upper $right $upper
    rect metal4 $left $bottom $inner_left $upper
    rect metal4 $inner_right $bottom $right $upper
    foreach x [list [expr {$left + 0.5}] [expr {$left + 1.5}] [expr {$right - 1.5}] [expr {$right - 0.5}]] {
        foreach y [list [expr {$bottom + 0.5}] [expr {$bottom + 1.5}] [expr {$upper - 1.5}] [expr {$upper - 0.5}]] {
            via via3 $x $y
        }
    }
}
set vdd_ring_y -24.0
set vss_ring_y -28.0

# Cell currents, field to switches
# Each runs right on metal3 at its field pin and up on metal2 to its switch,
# whose metal1 pin is carried below the row to the via.
set field_c_y {17.64 28.24 38.84 49.44 60.04 70.64 81.24 91.84 102.44 113.04
    123.64 134.24 144.84 155.44 166.04 177.64 188.24 198.84 209.44}
set steer_bottom [expr {$steer_y - 4.5}]
set c_via_y [expr {$steer_bottom - 1.2}]
foreach y $field_c_y cell [lsearch -all $field_c_y *] {
    set x [expr {$steer_x + 3.5 + 2.8 * $cell}]
    stack 95.6 $y 2 3
    wire metal3 0.4 95.6 $y $x $y
    stack $x $y 2 3
    wire metal2 0.3 $x $y $x $c_via_y
    stack $x $c_via_y 1 2
    rect metal1 [expr {$x - 0.42}] [expr {$c_via_y - 0.3}] [expr {$x + 0.42}] [expr {$steer_bottom + 0.2}]
}

# Switch gates, decoder to switches
# The decoder's pins sit on metal2 tracks, up to 0.23 um from the switch
# pads, so each wire jogs once in the gap between the two.
# Pin centres of the routed decoder, from its DEF, in um. The flow's own wire
# covers only the inner end of a pin, so ours start at that end.
proc def_pins {path} {
    set file [open $path]
    set text [read $file]
    close $file
    regexp {\nPINS \d+ ;(.*?)\nEND PINS} $text -> section
    set pins [dict create]
    foreach entry [split $section ";"] {
        if {[regexp {^\s*- (\S+) .*(?:FIXED|PLACED) \( (-?\d+) (-?\d+) \)} $entry -> name x y]} {
            dict set pins $name [list [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
        }
    }
    return $pins
}
set decoder_pins [def_pins $routed.def]
set jog_y [expr {$steer_y + 5.8}]
for {set cell 0} {$cell < 19} {incr cell} {
    foreach side {gp gn} offset {2.8 4.2} {
        set x_switch [expr {$steer_x + $offset + 2.8 * $cell}]
        set x_decoder [expr {$decoder_x + [lindex [dict get $decoder_pins "$side\[$cell\]"] 0]}]
        route metal2 0.28 $x_switch [expr {$steer_y + 4.0}] $x_switch $jog_y \
            $x_decoder $jog_y $x_decoder [expr {$decoder_y + 0.5}]
    }
}

# Outputs to the macro's right edge
set edge 404.0
foreach net {outp outn} y_steer {-2.9 -3.7} x_via {172.0 173.5} {
    set y [expr {$steer_y + $y_steer}]
    wire metal2 0.5 [expr {$steer_x + 58.0}] $y $x_via $y
    stack $x_via $y 2 3
    wire metal3 0.3 $x_via $y $edge $y
    port_label $net metal3 [expr {$edge - 0.2}] $y
}

# Code and range from the decoder's right edge
foreach pin {code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] range} \
    net {code0 code1 code2 code3 code4 code5 code6 code7 range} {
    set y [expr {$decoder_y + [lindex [dict get $decoder_pins $pin] 1]}]
    wire metal3 0.3 [expr {$decoder_x + 59.2}] $y $edge $y
    port_label $net metal3 [expr {$edge - 0.2}] $y
}

# Sense switch gates, decoder to the V-to-I block
foreach pin {sense_c sense_f} x_turn {104.0 102.0} y_turn {284.0 282.0} x_vi {142.0 135.0} {
    set y [expr {$decoder_y + [lindex [dict get $decoder_pins $pin] 1]}]
    wire metal3 0.3 [expr {$decoder_x + 0.8}] $y $x_turn $y
    stack $x_turn $y 2 3
    wire metal2 0.3 $x_turn $y $x_turn $y_turn
    stack $x_turn $y_turn 2 3
    wire metal3 0.4 $x_turn $y_turn $x_vi $y_turn
    stack $x_vi $y_turn 2 3
    wire metal2 0.3 $x_vi $y_turn $x_vi 290.5
    stack $x_vi 290.5 1 2
}

# Mirror input: field, V-to-I follower and the mirror's in and inbuf
wire metal3 0.4 94.15 293.0 128.0 293.0
stack 128.0 292.0 3 4
wire metal4 0.4 128.0 292.0 128.0 334.5
stack 128.0 334.5 3 4
wire metal3 0.4 128.0 334.5 195.6 334.5
stack 195.6 334.5 2 3
rect metal2 195.0 332.4 196.2 335.1

# Gate line, mirror to the field's left edge
wire metal3 0.4 195.6 324.0 100.0 324.0
stack 195.6 324.0 2 3
stack 100.0 324.0 3 4
wire metal4 0.4 100.0 324.0 -3.65 324.0
stack -3.65 324.0 3 4

# Cascode bias, mirror to the field
wire metal3 0.4 195.6 384.0 98.0 384.0
stack 195.6 384.0 2 3
stack 98.0 384.0 2 3
wire metal2 0.3 98.0 384.0 98.0 296.0
stack 98.0 296.0 2 3
wire metal3 0.4 98.0 296.0 92.65 296.0

# Bias, V-to-I block to the mirror's sink and the OTA
stack 182.2 405.0 1 2
route metal2 0.3 182.2 405.0 182.2 292.4 195.6 292.4
stack 182.2 400.0 2 3
route metal3 0.4 182.2 400.0 104.0 400.0 104.0 440.3
stack 104.0 440.3 2 3
wire metal2 0.3 104.0 440.3 110.5 440.3

# Loop: set and sensed taps to the OTA inputs, OTA output to the follower gate
stack 110.7 415.4 2 3
wire metal3 0.4 110.7 415.4 110.7 452.2
stack 143.8 295.0 2 4
route metal4 0.4 143.8 295.0 143.8 475.2 111.0 475.2
stack 111.0 475.2 3 4
stack 126.0 291.0 1 2
wire metal2 0.3 126.0 291.0 126.0 288.0
stack 126.0 288.0 2 3
wire metal3 0.4 126.0 288.0 390.0 288.0
stack 390.0 288.0 3 4
route metal4 0.4 390.0 288.0 390.0 505.0 382.6 505.0
stack 382.6 505.0 3 4

# Reference input to the macro's right edge
wire metal2 0.3 177.9 407.7 177.9 286.0
stack 177.9 286.0 2 3
wire metal3 0.4 177.9 286.0 $edge 286.0
port_label vref metal3 [expr {$edge - 0.2}] 286.0

# Supplies of the leaves
# field: its vdd strap at the left edge, down on metal2
stack -2.125 -16.5 1 2
wire metal2 0.5 -2.125 -16.5 -2.125 $vdd_ring_y
stack -2.125 $vdd_ring_y 2 3
# switches: the vdd strip at the row's right end
stack 167.5 219.0 1 4
wire metal4 0.6 167.5 219.0 167.5 $vdd_ring_y
stack 167.5 $vdd_ring_y 3 4
# decoder: its metal4 stripes carried down to the rings
foreach x {129.09 156.23} {
    rect metal4 [expr {$x - 0.8}] $vss_ring_y [expr {$x + 0.8}] [expr {$decoder_y + 5.2 + 0.8}]
    stack $x $vss_ring_y 3 4
}
rect metal4 141.86 $vdd_ring_y 143.46 [expr {$decoder_y + 7.92 + 0.8}]
stack 142.66 $vdd_ring_y 3 4
# V-to-I block: vss from its left rail, vdd from its pad
stack 106.925 361.3 1 4
wire metal4 0.6 106.925 361.3 106.925 $vss_ring_y
stack 106.925 $vss_ring_y 3 4
stack 124.0 290.3 2 4
wire metal4 0.6 124.0 290.3 124.0 $vdd_ring_y
stack 124.0 $vdd_ring_y 3 4
# mirror: vss rail down to the ring, vdd rail up to the OTA's
stack 300.0 290.7 1 4
wire metal4 0.6 300.0 290.7 300.0 $vss_ring_y
stack 300.0 $vss_ring_y 3 4
stack 200.0 393.3 2 4
wire metal4 0.6 200.0 393.3 200.0 529.35
stack 200.0 529.35 2 4
# OTA: vss rail down to the ring, vdd rail up to it
stack 190.0 430.75 2 4
wire metal4 0.6 190.0 430.75 190.0 $vss_ring_y
stack 190.0 $vss_ring_y 3 4
stack 205.0 529.35 2 4
wire metal4 0.6 205.0 529.35 205.0 607.0
stack 205.0 607.0 3 4

port_label vdd metal3 0.0 607.0
port_label vss metal3 0.0 611.0

# The decoder's own cells are grandchildren, which close_cell does not save.
foreach cell [cellname list allcells] {
    if {[regexp {^(cz_decoder|sky130_fd_sc_hd__|VIA_)} $cell]} {
        load $cell
        save $cell
    }
}
load catchzero
close_cell

# abstract for the level above: the pins, and the rest as obstruction
load catchzero
lef write -hide
