# Draw the cz_vi reference current block in Magic from layout/cz_vi.placement

# Returns the stripe owners left to right. Stays above the Magic part, so that
# the placement test can source this file in tclsh for the reader alone.
proc read_stripes {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set stripes {}
    foreach line [split $text "\n"] {
        lappend stripes {*}[regexp -all -inline {\S+} [regsub {#.*} $line ""]]
    }
    set count [dict create]
    foreach owner $stripes {
        if {![regexp {^(dummy|R([1-9]|1[0-6]))$} $owner]} {
            error "$path: unknown stripe owner '$owner'"
        }
        dict incr count $owner
    }
    if {[llength $stripes] != 34} {
        error "$path: [llength $stripes] stripes, expected 34"
    }
    dict for {owner number} $count {
        if {$number != 2} {
            error "$path: $owner has $number stripes, expected 2"
        }
    }
    if {[lindex $stripes 0] ne "dummy" || [lindex $stripes end] ne "dummy"} {
        error "$path: the end stripes must be the dummies"
    }
    return $stripes
}

if {[info commands magic::gencell] eq ""} {
    return
}

set stripes [read_stripes [pwd]/layout/cz_vi.placement]
source [pwd]/layout/draw.tcl
open_cell cz_vi

# Resistor field
# One generated cell holds every stripe, so the resistor implant and the guard
# ring are drawn once around all of them. Stripe i is at x = (i - 16.5) * pitch,
# its metal1 end pads at |y| = 42.62 to 44.725, its guard ring's metal1 sides at
# |x| = 32.33 to 32.56.
set pitch 1.89
set half_length 85.35
set field [make_device res_high_po_1p41 [list l $half_length nx 34 guard 1 viagl 100 viagr 100]]
place $field 0 0
proc stripe_x {index} {
    global pitch
    return [expr {($index - 16.5) * $pitch}]
}
set pad_inner 42.62
set pad_outer 44.725
set pad_half 0.655

# Nets at each stripe end
# A string segment has its terminals on top and its halves joined below. A
# divider unit is the other way round, which keeps both channels short.
set string_nodes {t4 t3 t2 t1 vss}
set divider_nodes {vref d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vset vss}
set ends {}
set kelvin {}
set seen {}
foreach owner $stripes index [lsearch -all $stripes *] {
    if {$owner eq "dummy"} {
        continue
    }
    set unit [string range $owner 1 end]
    set half [expr {$owner in $seen ? 1 : 0}]
    lappend seen $owner
    if {$unit <= 4} {
        dict set ends $index top [lindex $string_nodes [expr {$unit - 1 + $half}]]
        dict set ends $index bottom r${unit}m
        if {$half == 0 && $unit in {1 4}} {
            dict set kelvin $index [expr {$unit == 1 ? "t4 t4_sense" : "t1 t1_sense"}]
        }
    } else {
        dict set ends $index top r${unit}m
        dict set ends $index bottom [lindex $divider_nodes [expr {$unit - 5 + $half}]]
    }
}

# Tracks over each end of the field, the first nearest the stripes
set top_tracks {r5m r6m r7m r8m r9m r10m r11m r12m r13m r14m r15m r16m t3 t2 t1 vss t4 t4_sense t1_sense}
set bottom_tracks {vref d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vset vss r1m r2m r3m r4m}
set track_pitch 0.7
set track_first 46.4
proc track_y {side name} {
    global top_tracks bottom_tracks track_pitch track_first
    set index [lsearch -exact [set ${side}_tracks] $name]
    if {$index < 0} {
        error "no $side track for $name"
    }
    set y [expr {$track_first + $index * $track_pitch}]
    return [expr {$side eq "top" ? $y : -$y}]
}

# Points that each track must reach, as {side track} -> x list
set reach {}
proc stub {index side track dx} {
    global reach pad_inner pad_outer
    set x [expr {[stripe_x $index] + $dx}]
    set y [track_y $side $track]
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect metal1 [expr {$x - 0.15}] [expr {$sign * $pad_inner}] [expr {$x + 0.15}] [expr {$y + $sign * 0.19}]
    via via1 $x $y
    dict lappend reach "$side $track" $x
}

# The Kelvin taps leave the t4 and t1 pads as wires of their own beside the
# force wires, so the sense switches see the segment ends and no force current.
dict for {index sides} $ends {
    dict for {side net} $sides {
        if {$side eq "top" && [dict exists $kelvin $index]} {
            lassign [dict get $kelvin $index] force sense
            stub $index top $force -0.4
            stub $index top $sense 0.4
        } else {
            stub $index $side $net 0
        }
    }
}

# vss rails beside the field over its guard ring sides, the dummies tied to them
set rail_inner 32.35
set rail_outer 33.8
set rail_x [expr {($rail_inner + $rail_outer) / 2}]
foreach index {0 33} {
    set x [stripe_x $index]
    set toward [expr {$x < 0 ? -$rail_inner : $rail_inner}]
    foreach sign {1 -1} {
        rect metal1 [expr {$x + ($x < 0 ? $pad_half : -$pad_half)}] [expr {$sign * $pad_inner}] \
            $toward [expr {$sign * $pad_outer}]
    }
}
foreach side {top bottom} {
    dict lappend reach "$side vss" -$rail_x $rail_x
    via via1 -$rail_x [track_y $side vss]
    via via1 $rail_x [track_y $side vss]
}

# Follower and sense switches above the top tracks
set device_y 66.0
set follower_x -12.0
set fine_switch_x -5.0
set coarse_switch_x 2.0
set follower [make_device nfet_01v8 {w 5 l 1 nf 4 guard 1 viagl 100 viagr 100}]
set switch [make_device nfet_01v8 {w 1 l 0.5 nf 1 guard 1 viagl 100 viagr 100}]
place $follower $follower_x $device_y
place $switch $fine_switch_x $device_y
place $switch $coarse_switch_x $device_y

# Follower: sources at the middle and outer strips, drains between, gate pads
# joined along the top
set source_y [expr {$device_y - 1.2}]
set drain_y [expr {$device_y + 1.2}]
foreach dx {-2.58 0 2.58} {
    via via1 [expr {$follower_x + $dx}] $source_y
}
foreach dx {-1.29 1.29} {
    via via1 [expr {$follower_x + $dx}] $drain_y
}
rect metal2 [expr {$follower_x - 2.77}] [expr {$source_y - 0.19}] [expr {$follower_x + 2.77}] [expr {$source_y + 0.19}]
rect metal2 [expr {$follower_x - 1.48}] [expr {$drain_y - 0.19}] [expr {$follower_x + 1.48}] [expr {$drain_y + 0.19}]
rect metal1 [expr {$follower_x - 2.415}] [expr {$device_y + 2.66}] [expr {$follower_x + 2.415}] [expr {$device_y + 2.89}]
set gate_x [expr {$follower_x - 1.935}]
set pin_y [expr {$device_y + 5.0}]
rect metal1 [expr {$gate_x - 0.15}] [expr {$device_y + 2.7}] [expr {$gate_x + 0.15}] [expr {$pin_y + 0.3}]
via via2 $follower_x $drain_y
rect metal3 [expr {$follower_x - 0.15}] $drain_y [expr {$follower_x + 0.15}] [expr {$pin_y + 0.3}]

# t4 force from the follower source down to its track
set t4_y [track_y top t4]
via via2 $follower_x $source_y
via via2 $follower_x $t4_y
rect metal3 [expr {$follower_x - 0.15}] $t4_y [expr {$follower_x + 0.15}] $source_y
dict lappend reach "top t4" $follower_x

# Sense switches: the tap on the left strip, vsense on the right strip and a
# shared strap, the gate pad taken straight up
set sense_y [expr {$device_y - 0.3}]
set vsense_y [expr {$device_y + 0.3}]
foreach {x track} [list $fine_switch_x t4_sense $coarse_switch_x t1_sense] {
    set tap_x [expr {$x - 0.395}]
    set y [track_y top $track]
    via via1 $tap_x $sense_y
    via via2 $tap_x $sense_y
    via via2 $tap_x $y
    rect metal3 [expr {$tap_x - 0.15}] $y [expr {$tap_x + 0.15}] $sense_y
    dict lappend reach "top $track" $tap_x
    via via1 [expr {$x + 0.395}] $vsense_y
    rect metal1 [expr {$x - 0.15}] [expr {$device_y + 0.7}] [expr {$x + 0.15}] [expr {$pin_y + 0.3}]
}
set vsense_end [expr {$coarse_switch_x + 2.0}]
rect metal2 [expr {$fine_switch_x + 0.205}] [expr {$vsense_y - 0.15}] $vsense_end [expr {$vsense_y + 0.15}]

# Guard rings of the three devices joined to the left rail
set guard_y $device_y
rect metal1 -$rail_outer [expr {$guard_y - 0.2}] [expr {$follower_x - 3.1}] [expr {$guard_y + 0.2}]
rect metal1 [expr {$follower_x + 3.1}] [expr {$guard_y - 0.2}] [expr {$fine_switch_x - 0.95}] [expr {$guard_y + 0.2}]
rect metal1 [expr {$fine_switch_x + 0.95}] [expr {$guard_y - 0.2}] [expr {$coarse_switch_x - 0.95}] [expr {$guard_y + 0.2}]

# Bias resistor and nbias diode, apart on the right
# Six stripes of 0.35 um at a 0.83 um pitch, joined in series by metal1 at
# their ends: vref enters stripe 0 at the bottom and nbias leaves stripe 5 at
# the bottom.
set bias_x 40.0
set bias_pitch 0.83
set bias_pad_inner 40.56
set bias_pad_outer 42.665
set bias [make_device res_high_po_0p35 {l 81.22 nx 6 guard 1 viagl 100 viagr 100}]
place $bias $bias_x 0
proc bias_x {index} {
    global bias_x bias_pitch
    return [expr {$bias_x + ($index - 2.5) * $bias_pitch}]
}
foreach {first sign} {0 1 1 -1 2 1 3 -1 4 1} {
    rect metal1 [expr {[bias_x $first] - 0.125}] [expr {$sign * $bias_pad_inner}] \
        [expr {[bias_x [expr {$first + 1}]] + 0.125}] [expr {$sign * $bias_pad_outer}]
}
set vref_y [track_y bottom vref]
set x [bias_x 0]
rect metal1 [expr {$x - 0.15}] -$bias_pad_inner [expr {$x + 0.15}] [expr {$vref_y - 0.19}]
via via1 $x $vref_y
dict lappend reach "bottom vref" $x
rect metal1 $rail_outer -0.2 [expr {$bias_x - 2.8}] 0.2

# Diode under the bias resistor, its gate pad below stripe 5. M4's strips are
# at +-2.145 um and its gate pad reaches y = 1.16 to 1.39 um.
set diode_x [bias_x 5]
set diode_y -50.0
set diode [make_device nfet_01v8 {w 2 l 4 nf 1 guard 1 viagl 100 viagr 100}]
place $diode $diode_x $diode_y
rect metal1 [expr {$diode_x - 0.15}] -$bias_pad_inner [expr {$diode_x + 0.15}] [expr {$diode_y + 1.3}]
rect metal1 [expr {$diode_x + 1.9}] [expr {$diode_y + 0.9}] [expr {$diode_x + 2.26}] [expr {$diode_y + 1.39}]
rect metal1 [expr {$diode_x - 2.83}] [expr {$diode_y - 0.15}] [expr {$diode_x - 2.06}] [expr {$diode_y + 0.15}]
rect metal1 $rail_outer [expr {$diode_y - 0.2}] [expr {$diode_x - 2.7}] [expr {$diode_y + 0.2}]

# Rails over the whole height
set bottom_edge [expr {[track_y bottom [lindex $bottom_tracks end]] - 1.0}]
foreach sign {-1 1} {
    rect metal1 [expr {$sign * $rail_inner}] $bottom_edge [expr {$sign * $rail_outer}] [expr {$device_y + 0.2}]
}

# Tracks over all the points that they reach
dict for {key xs} $reach {
    lassign $key side track
    set y [track_y $side $track]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.15}]
}

# benches probe these inner nets
label_at t4 metal3 $follower_x [expr {$t4_y + 1.0}]
label_at t1 metal2 [lindex [dict get $reach "top t1"] 0] [track_y top t1]

# Ports in the schematic order
set vset_xs [dict get $reach "bottom vset"]
rect metal2 [expr {$follower_x - 4.3}] [expr {$pin_y - 0.3}] [expr {$follower_x - 3.7}] [expr {$pin_y + 0.3}]
label_at vdd metal2 [expr {$follower_x - 4.0}] $pin_y 1
label_at vss metal1 -$rail_x 0 2
label_at vref metal2 [bias_x 0] $vref_y 3
label_at nbias metal1 $diode_x [expr {$diode_y + 4.0}] 4
label_at vset metal2 [tcl::mathfunc::min {*}$vset_xs] [track_y bottom vset] 5
label_at vsense metal2 [expr {$vsense_end - 0.3}] $vsense_y 6
label_at gate metal1 $gate_x $pin_y 7
label_at in metal3 $follower_x $pin_y 8
label_at sense_c metal1 $coarse_switch_x $pin_y 9
label_at sense_f metal1 $fine_switch_x $pin_y 10

close_cell
quit -noprompt
