# Draw the cz_ota two-stage Miller OTA in Magic from layout/cz_ota.placement

# Returns a dict with the quad rows (top first) and the load row. Stays above
# the Magic part, so that the placement test can source this file in tclsh.
proc read_placement {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set table [dict create quad {} load {}]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set sites [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
        if {$sites eq ""} {
            continue
        }
        set group [lindex $sites 0]
        set sites [lrange $sites 1 end]
        if {$group ni {quad load}} {
            error "$path:$number: unknown group '$group'"
        }
        foreach owner $sites {
            if {$owner ni {A B dummy}} {
                error "$path:$number: unknown owner '$owner'"
            }
        }
        if {[lindex $sites 0] ne "dummy" || [lindex $sites end] ne "dummy"} {
            error "$path:$number: the end sites must be the dummies"
        }
        if {"dummy" in [lrange $sites 1 end-1]} {
            error "$path:$number: a dummy inside the row"
        }
        dict lappend table $group $sites
    }
    set expected {quad {2 6 4} load {1 14 6}}
    dict for {group shape} $expected {
        lassign $shape rows length pieces
        set found [dict get $table $group]
        if {[llength $found] != $rows} {
            error "$path: [llength $found] $group rows, expected $rows"
        }
        set count [dict create A 0 B 0]
        foreach sites $found {
            if {[llength $sites] != $length} {
                error "$path: $group row of [llength $sites] sites, expected $length"
            }
            foreach owner $sites {
                if {$owner ne "dummy"} {
                    dict incr count $owner
                }
            }
        }
        dict for {owner number} $count {
            if {$number != $pieces} {
                error "$path: $owner has $number $group pieces, expected $pieces"
            }
        }
    }
    dict set table load [lindex [dict get $table load] 0]
    return $table
}

if {[info commands magic::gencell] eq ""} {
    return
}

set table [read_placement [pwd]/layout/cz_ota.placement]
source [pwd]/layout/draw.tcl
open_cell cz_ota

# Device shapes
# half: half width and height of the guard ring's metal1, pitch: finger pitch,
# gate: offset of the gate contact strips from the centre, strip: half length
# of the source and drain strips.
# Contacts on all four ring sides collide at the corners, so only the top and
# bottom sides get metal1.
set ring {guard 1 viagt 100 viagb 100}
set shapes [dict create \
    quad    [list pfet_01v8 {w 10 l 4 nf 6} 13.555 5.945 4.29 5.32 5.0] \
    quad_dummy [list pfet_01v8 {w 10 l 4 nf 2} 4.975 5.945 4.29 5.32 5.0] \
    load    [list nfet_01v8_lvt {w 5 l 2 nf 4} 5.265 3.4 2.29 2.775 2.5] \
    load_dummy [list nfet_01v8_lvt {w 5 l 2 nf 2} 2.975 3.4 2.29 2.775 2.5] \
    m5      [list pfet_01v8 {w 4 l 4 nf 20} 43.585 2.945 4.29 2.32 2.0] \
    m7      [list pfet_01v8 {w 4 l 4 nf 5} 11.41 2.945 4.29 2.32 2.0] \
    m8      [list pfet_01v8 {w 4 l 4 nf 2} 4.975 2.945 4.29 2.32 2.0] \
    m6      [list nfet_01v8_lvt {w 5 l 2 nf 12} 14.425 3.4 2.29 2.775 2.5] \
    m9      [list nfet_01v8 {w 2 l 4 nf 1} 2.83 1.9 4.29 1.275 1.0] \
]
proc shape {kind field} {
    global shapes
    lassign [dict get $shapes $kind] model parameters half_width half_height pitch gate strip
    return [set $field]
}
proc nf {kind} {
    return [dict get [shape $kind parameters] nf]
}

# Strip k of a device at cx, from 0 at the left; even strips are sources
proc strip_x {kind cx k} {
    return [expr {$cx + ($k - [nf $kind] / 2.0) * [shape $kind pitch]}]
}
proc finger_x {kind cx k} {
    return [expr {$cx + ($k + 0.5 - [nf $kind] / 2.0) * [shape $kind pitch]}]
}

proc put {kind cx cy} {
    global ring
    set cell [make_device [shape $kind model] [dict merge [shape $kind parameters] $ring]]
    place $cell $cx $cy
}

proc hwire {layer x1 x2 y {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Join the gate strips on one side (1 top, -1 bottom) and take them to metal2
proc gate_bar {kind cx cy side} {
    set y [expr {$cy + $side * [shape $kind gate]}]
    set nf [nf $kind]
    rect metal1 [expr {[strip_x $kind $cx 0] + 0.165}] [expr {$y - 0.115}] \
        [expr {[strip_x $kind $cx $nf] - 0.165}] [expr {$y + 0.115}]
    for {set k 0} {$k < $nf} {incr k} {
        via via1 [finger_x $kind $cx $k] $y
    }
    return $y
}

# via1 on the sources (parity 0) or drains (parity 1) at height y
proc strip_vias {kind cx parity y} {
    set xs {}
    for {set k $parity} {$k <= [nf $kind]} {incr k 2} {
        via via1 [strip_x $kind $cx $k] $y
        lappend xs [strip_x $kind $cx $k]
    }
    return $xs
}

# Dummies: strips and gate tied to the ring's top side. A plate over the whole
# dummy would be wide metal1 and push its 0.28 um spacing onto every gate.
proc dummy_plate {kind cx cy} {
    set nf [nf $kind]
    set top [expr {$cy + [shape $kind half_height]}]
    rect metal1 [expr {[strip_x $kind $cx 0] - 0.115}] [expr {$cy + [shape $kind gate] - 0.115}] \
        [expr {[strip_x $kind $cx $nf] + 0.115}] $top
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $kind $cx $k]
        rect metal1 [expr {$x - 0.115}] [expr {$cy + [shape $kind strip] - 0.1}] [expr {$x + 0.115}] $top
    }
}

# Ring sides along a row, so that every ring of the row is one net
proc ring_bands {kind x1 x2 cy} {
    set half_height [shape $kind half_height]
    foreach side {1 -1} {
        set outer [expr {$cy + $side * $half_height}]
        rect metal1 $x1 $outer $x2 [expr {$outer - $side * 0.23}]
    }
}

# Place a row of kinds left to right from x, a gap apart; returns the centres
proc row {kinds x cy gap} {
    set centres {}
    foreach kind $kinds {
        set half_width [shape $kind half_width]
        set x [expr {$x + $half_width}]
        put $kind $x $cy
        lappend centres $x
        set x [expr {$x + $half_width + $gap}]
    }
    return $centres
}

# Floor plan
# The transistors sit in rows on the left, pfets over nfets, with the trunks of
# n1 to out in a channel on their right. The degeneration resistors, the
# nulling resistor and the Miller capacitor follow to the right. Every length
# is in um from the block's lower left corner.
set gap 0.4
set centre_x 77.23
set vss_top 1.5
set vdd_bottom 98.6
set vdd_top 100.1
set m6_y 9.0
set load_y 16.2
set quad_ys {39.835 27.545}
set bias_y 49.125

set trunk_x [dict create inn 2.0 inp 3.0 pbias 4.0 \
    n1 150.5 n2 151.5 s1 152.5 s2 153.5 s6 154.5 out 155.5 tail $centre_x]
proc trunk {net} {
    global trunk_x
    return [dict get $trunk_x $net]
}
set points [dict create]
proc reach {net y} {
    global points
    via via2 [trunk $net] $y
    dict lappend points $net $y
}

# Input quad
# Bus heights above each row's centre: A's gates join on top, B's below.
set quad_bus {inn 5.32 n1 3.0 n2 1.5 tail -2.0 inp -5.32}
set quad_left [expr {$centre_x - 65.17}]
set quad_right [expr {$centre_x + 65.17}]
foreach sites [dict get $table quad] cy $quad_ys {
    set kinds [lmap owner $sites {expr {$owner eq "dummy" ? "quad_dummy" : "quad"}}]
    set centres [row $kinds $quad_left $cy $gap]
    ring_bands quad $quad_left $quad_right $cy
    set ends [dict create]
    foreach owner $sites cx $centres {
        if {$owner eq "dummy"} {
            dummy_plate quad_dummy $cx $cy
            continue
        }
        lassign [expr {$owner eq "A" ? {inn n1 1} : {inp n2 -1}}] gate drain side
        gate_bar quad $cx $cy $side
        dict lappend ends $gate [finger_x quad $cx 0] [finger_x quad $cx 5]
        dict lappend ends $drain {*}[strip_vias quad $cx 1 [expr {$cy + [dict get $quad_bus $drain]}]]
        dict lappend ends tail {*}[strip_vias quad $cx 0 [expr {$cy - 2.0}]]
    }
    dict for {net xs} $ends {
        set y [expr {$cy + [dict get $quad_bus $net]}]
        set xs [concat $xs [trunk $net]]
        hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y
        reach $net $y
    }
}

# The two quad rows share their ring sides
set quad_top [lindex $quad_ys 0]
set quad_bottom [lindex $quad_ys 1]
rect metal1 $quad_left [expr {$quad_bottom + 5.715}] $quad_right [expr {$quad_top - 5.715}]

# Bias row: M8, M5 and M7 share pbias on their lower gate strips and vdd on
# their sources
set bias_centres [row {m8 m5 m7} [expr {$centre_x - 60.37}] $bias_y $gap]
lassign $bias_centres m8_x m5_x m7_x
set bias_left [expr {$m8_x - 4.975}]
set bias_right [expr {$m7_x + 11.41}]
ring_bands m5 $bias_left $bias_right $bias_y
set vdd_y [expr {$bias_y + 1.0}]
set drain_y [expr {$bias_y - 1.0}]
set pbias_y [expr {$bias_y - 2.32}]
set sources {}
foreach kind {m8 m5 m7} cx $bias_centres {
    gate_bar $kind $cx $bias_y -1
    lappend sources {*}[strip_vias $kind $cx 0 $vdd_y]
}
hwire metal2 [expr {[tcl::mathfunc::min {*}$sources] - 0.2}] [expr {[tcl::mathfunc::max {*}$sources] + 0.2}] $vdd_y
hwire metal2 [expr {[trunk pbias] - 0.2}] [expr {[finger_x m7 $m7_x 4] + 0.2}] $pbias_y
reach pbias $pbias_y

# M8 is the diode: its drain strip runs down into the gate strips
rect metal1 [expr {$m8_x - 0.115}] [expr {$pbias_y - 0.115}] [expr {$m8_x + 0.115}] [expr {$bias_y - 1.9}]

set tail_xs [strip_vias m5 $m5_x 1 $drain_y]
hwire metal2 [expr {[lindex $tail_xs 0] - 0.2}] [expr {[lindex $tail_xs end] + 0.2}] $drain_y
reach tail $drain_y
set out_xs [strip_vias m7 $m7_x 1 $drain_y]
hwire metal2 [expr {[lindex $out_xs 0] - 0.2}] [expr {[trunk out] + 0.2}] $drain_y
reach out $drain_y

# Bias row to the quad's ring sides, and both to the vdd rail
rect metal1 $bias_left [expr {$quad_top + 5.715}] $bias_right [expr {$bias_y - 2.715}]
foreach x {30.0 $centre_x 125.0} {
    set x [expr $x]
    rect metal1 [expr {$x - 1.0}] [expr {$bias_y + 2.715}] [expr {$x + 1.0}] $vdd_top
    rect metal2 [expr {$x - 1.0}] [expr {$vdd_y - 0.2}] [expr {$x + 1.0}] $vdd_top
}
rect nwell [expr {$quad_left - 1.0}] [expr {$quad_bottom - 6.345}] [expr {$quad_right + 1.0}] [expr {$bias_y + 3.6}]

# Load row
# XM3 and XM4 alternate, mirrored about the middle; the gates are all n1.
set load_bus {gate 2.775 n1 1.5 n2 0.5 s1 -0.5 s2 -1.5}
set load_sites [dict get $table load]
set load_left [expr {$centre_x - 71.73}]
set load_right [expr {$centre_x + 71.73}]
set kinds [lmap owner $load_sites {expr {$owner eq "dummy" ? "load_dummy" : "load"}}]
set centres [row $kinds $load_left $load_y $gap]
ring_bands load $load_left $load_right $load_y
set ends [dict create]
foreach owner $load_sites cx $centres {
    if {$owner eq "dummy"} {
        dummy_plate load_dummy $cx $load_y
        continue
    }
    lassign [expr {$owner eq "A" ? {n1 s1} : {n2 s2}}] drain source
    gate_bar load $cx $load_y 1
    dict lappend ends gate [finger_x load $cx 0] [finger_x load $cx 3]
    dict lappend ends $drain {*}[strip_vias load $cx 1 [expr {$load_y + [dict get $load_bus $drain]}]]
    dict lappend ends $source {*}[strip_vias load $cx 0 [expr {$load_y + [dict get $load_bus $source]}]]
}
dict for {net xs} $ends {
    set y [expr {$load_y + [dict get $load_bus $net]}]
    set to [expr {$net eq "gate" ? "n1" : $net}]
    hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[trunk $to] + 0.2}] $y
    reach $to $y
}

# Second stage and the nbias input device
set m6_x [expr {$load_right - 14.425}]
set m9_x 8.0
put m6 $m6_x $m6_y
put m9 $m9_x $m6_y
set n2_y [gate_bar m6 $m6_x $m6_y 1]
hwire metal2 [expr {[finger_x m6 $m6_x 0] - 0.2}] [expr {[trunk n2] + 0.2}] $n2_y
reach n2 $n2_y
set xs [strip_vias m6 $m6_x 1 [expr {$m6_y + 1.0}]]
hwire metal2 [expr {[lindex $xs 0] - 0.2}] [expr {[trunk out] + 0.2}] [expr {$m6_y + 1.0}]
reach out [expr {$m6_y + 1.0}]
set xs [strip_vias m6 $m6_x 0 [expr {$m6_y - 1.0}]]
hwire metal2 [expr {[lindex $xs 0] - 0.2}] [expr {[trunk s6] + 0.2}] [expr {$m6_y - 1.0}]
reach s6 [expr {$m6_y - 1.0}]

# M9: source down to the vss stub below, drain to the pbias trunk, gate to
# the nbias pad
set nbias_y [gate_bar m9 $m9_x $m6_y 1]
set source_x [strip_x m9 $m9_x 0]
via via1 $source_x [expr {$m6_y - 0.5}]
via via1 $source_x [expr {$m6_y - 2.5}]
vwire metal2 $source_x [expr {$m6_y - 2.7}] [expr {$m6_y - 0.3}]
set m9_drain_y [expr {$m6_y + 0.5}]
via via1 [strip_x m9 $m9_x 1] $m9_drain_y
hwire metal2 [expr {[trunk pbias] - 0.2}] [expr {[strip_x m9 $m9_x 1] + 0.2}] $m9_drain_y
reach pbias $m9_drain_y
hwire metal2 0 $m9_x $nbias_y
rect metal2 0 [expr {$nbias_y - 0.5}] 1.0 [expr {$nbias_y + 0.5}]

# nfet rings to the vss rail
set m6_left [expr {$m6_x - 14.425}]
# Stubs stay under 3 um wide, so that the wide-metal spacing does not apply.
rect metal1 $m6_left [expr {$m6_y + 3.17}] $load_right [expr {$load_y - 3.17}]
foreach x [list [expr {$m6_left + 3.0}] $m6_x [expr {$load_right - 3.0}]] {
    rect metal1 [expr {$x - 1.0}] $vss_top [expr {$x + 1.0}] [expr {$m6_y - 3.17}]
}
rect metal1 [expr {$source_x - 0.25}] $vss_top [expr {$m9_x + 0.5}] [expr {$m6_y - 1.67}]

# Resistors
# R3 R4 R5 R6 in one field: R3 and R4 join vss on top, R5 and R6 join s6b on
# top, and R6 ends on the ring below. R1 is four stripes in series, n2 in at
# the first and zero out at the last, both below.
set res_y 51.5
set res_pitch 1.89
set field_x 161.8
set nulling_x 171.24
set field [make_device res_high_po_1p41 {l 86 nx 4 guard 1 viagl 100 viagr 100}]
set nulling [make_device res_high_po_1p41 {l 86.25 nx 4 guard 1 viagl 100 viagr 100}]
place $field $field_x $res_y
place $nulling $nulling_x $res_y
proc stripe_x {cx k} {
    global res_pitch
    return [expr {$cx + ($k - 1.5) * $res_pitch}]
}
proc pad_bridge {cx first y1 y2} {
    rect metal1 [expr {[stripe_x $cx $first] - 0.655}] $y1 [expr {[stripe_x $cx [expr {$first + 1}]] + 0.655}] $y2
}
set field_top [list [expr {$res_y + 42.945}] [expr {$res_y + 45.05}]]
set field_bottom [list [expr {$res_y - 45.05}] [expr {$res_y - 42.945}]]
set nulling_top [list [expr {$res_y + 43.07}] [expr {$res_y + 45.175}]]
set nulling_bottom [list [expr {$res_y - 45.175}] [expr {$res_y - 43.07}]]
pad_bridge $field_x 0 {*}$field_top
rect metal1 [expr {$field_x - 4.1}] [expr {$res_y + 43.4}] [stripe_x $field_x 0] [expr {$res_y + 44.6}]
pad_bridge $field_x 2 {*}$field_top
rect metal1 [stripe_x $field_x 3] [expr {$res_y - 44.6}] [expr {$field_x + 4.1}] [expr {$res_y - 43.4}]
pad_bridge $nulling_x 0 {*}$nulling_top
pad_bridge $nulling_x 2 {*}$nulling_top
pad_bridge $nulling_x 1 {*}$nulling_bottom

# Tracks below the fields to the channel, the lowest from the farthest stripe
set track_y {s1 4.8 s2 4.0 s6 3.2 n2 2.4}
foreach {net x} [list s1 [stripe_x $field_x 0] s2 [stripe_x $field_x 1] s6 [stripe_x $field_x 2] \
        n2 [stripe_x $nulling_x 0]] {
    set y [dict get $track_y $net]
    vwire metal1 $x [expr {$y - 0.19}] [expr {$res_y - 44.0}] 0.15
    via via1 $x $y
    hwire metal2 [expr {[trunk $net] - 0.2}] [expr {$x + 0.2}] $y
    reach $net $y
}

# Ring sides of both fields down to the vss rail
foreach x [list [expr {$field_x - 4.105}] [expr {$field_x + 4.105}] \
        [expr {$nulling_x - 4.105}] [expr {$nulling_x + 4.105}]] {
    vwire metal1 $x $vss_top [expr {$res_y - 45.0}] 0.25
}

# Miller capacitor
# Four 45 um plates; the generator joins the top plates of each column on
# metal4 and the bottom plates of each column through metal4 strips. The two
# columns are joined here, bottom plates on metal3 and top plates by a metal4
# bar below the array that also takes zero from R1.
set mim_x 224.42
set capacitor [make_device cap_mim_m3_1 {w 45 l 45 nx 2 ny 2 wmax 45 lmax 45}]
place $capacitor $mim_x $res_y
rect metal3 [expr {$mim_x - 0.7}] [expr {$res_y - 46.0}] [expr {$mim_x + 0.7}] [expr {$res_y + 46.0}]
set zero_x [stripe_x $nulling_x 3]
set zero_y [expr {$res_y - 44.1225}]
via via1 $zero_x $zero_y
via via2 $zero_x $zero_y
via via3 $zero_x $zero_y
set bar_y 3.8
vwire metal4 $zero_x [expr {$bar_y - 0.5}] [expr {$zero_y + 0.25}] 0.25
hwire metal4 [expr {$zero_x - 0.25}] [expr {$mim_x + 23.56}] $bar_y 0.5
foreach spine {-25.02 23.04} {
    set x [expr {$mim_x + $spine}]
    rect metal4 $x [expr {$bar_y - 0.5}] [expr {$x + 0.52}] [expr {$res_y - 46.4}]
}

# out from the channel to the bottom plates
set out_y $drain_y
hwire metal3 [expr {[trunk out] - 0.25}] [expr {$mim_x - 46.9}] $out_y 0.25

# Trunks on metal3
dict for {net ys} $points {
    vwire metal3 [trunk $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Rails along the bottom and top edges
set right [expr {$mim_x + 48.46}]
foreach {y1 y2} [list 0 $vss_top $vdd_bottom $vdd_top] {
    rect metal1 0 $y1 $right $y2
    rect metal2 0 $y1 $right $y2
    for {set x 2.0} {$x < $right - 1.0} {set x [expr {$x + 6.0}]} {
        via via1 $x [expr {($y1 + $y2) / 2}]
    }
}

# Port pads at the edges
set inn_y [expr {$quad_top + 5.32}]
set inp_y [expr {$quad_bottom - 5.32}]
rect metal3 0 [expr {$inn_y - 0.5}] [expr {[trunk inn] + 0.25}] [expr {$inn_y + 0.5}]
rect metal3 0 [expr {$inp_y - 0.5}] [expr {[trunk inp] + 0.25}] [expr {$inp_y + 0.5}]
set out_pad_y 75.0
rect metal3 [expr {$mim_x + 47.0}] [expr {$out_pad_y - 0.6}] $right [expr {$out_pad_y + 0.6}]

# inner nets, for probes
label_at n1 metal3 [trunk n1] 30.0
label_at n2 metal3 [trunk n2] 30.0
label_at tail metal3 [trunk tail] 30.0
label_at pbias metal3 [trunk pbias] 30.0
label_at zero metal4 $zero_x 5.0

# Ports in the schematic order
label_at vdd metal2 1.0 [expr {($vdd_bottom + $vdd_top) / 2}] 1
label_at vss metal2 1.0 [expr {$vss_top / 2}] 2
label_at inp metal3 0.5 $inp_y 3
label_at inn metal3 0.5 $inn_y 4
label_at out metal3 [expr {$right - 0.5}] $out_pad_y 5
label_at nbias metal2 0.5 $nbias_y 6

close_cell
quit -noprompt
