# Draw the cz_steer switch row in Magic

source [pwd]/layout/draw.tcl
open_cell cz_steer

# One switch, generated once and placed as a cell
set switch [make_device pfet_01v8_lvt {w 3 l 0.5 nf 1 guard 0 topc 1 botc 0}]

# Switch in um from its origin: diffusion from y = -1.68 to 1.32 and x = -0.54
# to 0.54, contact strips at |x| = 0.28 to 0.51, gate pad on metal1 at |x| < 0.23
# and y = 1.525 to 1.755.
set strip_x 0.395
set strip_half 0.115
set diff_bottom -1.68
set pad_bottom 1.525

# Row geometry
# Every pair is Mpos then Mneg with their sources facing. Slots 0 and 20 hold
# the dummy pairs, slot k + 1 holds cell k.
set pitch 1.4
set slots 21
set gate_via_y 2.0
set tap_y 2.95
set top_y 4.2
set bridge_y -2.1
set outp_y -2.9
set outn_y -3.7
set bottom_y -4.5
set row_left [expr {-$pitch / 2}]
set row_right [expr {(2 * $slots - 0.5) * $pitch}]
set well_bottom -2.0
set well_top [expr {$tap_y + 0.6}]

proc pos_x {slot} {
    global pitch
    return [expr {2 * $slot * $pitch}]
}
proc neg_x {slot} {
    global pitch
    return [expr {(2 * $slot + 1) * $pitch}]
}

for {set slot 0} {$slot < $slots} {incr slot} {
    set xp [pos_x $slot]
    set xn [neg_x $slot]
    place $switch $xp 0
    place $switch $xn 0

    # Dummies get source, drain and gate on one metal1 plate up to the tap strip.
    if {$slot == 0 || $slot == $slots - 1} {
        rect metal1 [expr {$xp - $strip_x - $strip_half}] $diff_bottom \
            [expr {$xn + $strip_x + $strip_half}] $tap_y
        continue
    }
    set cell [expr {$slot - 1}]

    # sources joined below the diffusion, c<k> down to the field's side
    set source_left [expr {$xp + $strip_x - $strip_half}]
    set source_right [expr {$xn - $strip_x + $strip_half}]
    rect metal1 $source_left [expr {$bridge_y - 0.15}] [expr {$source_left + 2 * $strip_half}] $diff_bottom
    rect metal1 [expr {$source_right - 2 * $strip_half}] [expr {$bridge_y - 0.15}] $source_right $diff_bottom
    rect metal1 $source_left [expr {$bridge_y - 0.15}] $source_right [expr {$bridge_y + 0.15}]
    set middle [expr {($xp + $xn) / 2}]
    rect metal1 [expr {$middle - 0.13}] $bottom_y [expr {$middle + 0.13}] $bridge_y
    # c0 is port 4
    label_at c$cell metal1 $middle [expr {$bottom_y + 0.15}] [expr {$cell + 4}]

    # drains down to their rails
    set drain_p [expr {$xp - $strip_x}]
    set drain_n [expr {$xn + $strip_x}]
    rect metal1 [expr {$drain_p - $strip_half}] $outp_y [expr {$drain_p + $strip_half}] $diff_bottom
    via via1 $drain_p $outp_y
    rect metal1 [expr {$drain_n - $strip_half}] $outn_y [expr {$drain_n + $strip_half}] $diff_bottom
    via via1 $drain_n $outn_y

    # gate lines up to the decoder's side, gp0 is port 23 and gn0 port 42
    foreach x [list $xp $xn] net [list gp$cell gn$cell] port [list [expr {$cell + 23}] [expr {$cell + 42}]] {
        rect metal1 [expr {$x - 0.19}] $pad_bottom [expr {$x + 0.19}] $gate_via_y
        via via1 $x $gate_via_y
        rect metal2 [expr {$x - 0.15}] $gate_via_y [expr {$x + 0.15}] $top_y
        label_at $net metal2 $x [expr {$top_y - 0.15}] $port
    }
}

# outp and outn rails along the row
foreach y [list $outp_y $outn_y] {
    rect metal2 $row_left [expr {$y - 0.25}] $row_right [expr {$y + 0.25}]
}

# n-tap strip on vdd above the row, under the gate lines
rect metal1 $row_left [expr {$tap_y - 0.25}] $row_right [expr {$tap_y + 0.25}]
rect nsd $row_left [expr {$tap_y - 0.25}] $row_right [expr {$tap_y + 0.25}]
rect locali [expr {$row_left + 0.1}] [expr {$tap_y - 0.2}] [expr {$row_right - 0.1}] [expr {$tap_y + 0.2}]
rect nsc [expr {$row_left + 0.2}] [expr {$tap_y - 0.1}] [expr {$row_right - 0.2}] [expr {$tap_y + 0.1}]
rect mcon [expr {$row_left + 0.3}] [expr {$tap_y - 0.1}] [expr {$row_right - 0.3}] [expr {$tap_y + 0.1}]

rect nwell [expr {$row_left - 0.2}] $well_bottom [expr {$row_right + 0.2}] $well_top

# Ports in the schematic order
label_at vdd metal1 [expr {$row_left + 0.3}] $tap_y 1
label_at outp metal2 [expr {$row_left + 0.3}] $outp_y 2
label_at outn metal2 [expr {$row_left + 0.3}] $outn_y 3

close_cell
quit -noprompt
