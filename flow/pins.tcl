# Decoder pins, fixed where the macro's straight wires meet them
# The gate pins sit above the switch row's gate pads, which are 1.4 um apart
# (gp0 at 2.8 um, gn0 at 4.2 um from the row's origin), each moved to the
# nearest metal2 track (0.23 um + n * 0.46 um); the macro's wires take up the
# difference. The code pins face the macro's right edge, the sense pins the
# V-to-I block on the left.

proc on_track {x offset {pitch 0.46}} {
  return [expr {$offset + round(($x - $offset) / $pitch) * $pitch}]
}

for {set bit 0} {$bit < 19} {incr bit} {
  place_pin -pin_name "gp\[$bit\]" -layer met2 -pin_size {0.28 0.8} -force_to_die_boundary \
    -location [list [on_track [expr {2.8 + 2.8 * $bit}] 0.23] 0]
  place_pin -pin_name "gn\[$bit\]" -layer met2 -pin_size {0.28 0.8} -force_to_die_boundary \
    -location [list [on_track [expr {4.2 + 2.8 * $bit}] 0.23] 0]
}

for {set bit 0} {$bit < 8} {incr bit} {
  place_pin -pin_name "code\[$bit\]" -layer met3 -pin_size {0.8 0.3} -force_to_die_boundary \
    -location [list 60 [on_track [expr {8.0 + 4.08 * $bit}] 0.34 0.68]]
}
place_pin -pin_name range -layer met3 -pin_size {0.8 0.3} -force_to_die_boundary \
  -location [list 60 [on_track 42.0 0.34 0.68]]

place_pin -pin_name sense_c -layer met3 -pin_size {0.8 0.3} -force_to_die_boundary -location {0 30.26}
place_pin -pin_name sense_f -layer met3 -pin_size {0.8 0.3} -force_to_die_boundary -location {0 35.70}
