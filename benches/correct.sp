* catchzero correct: coarse code 0, 255 and back to 0 in transient
.include $ROOT/catchzero.spice

* sources, bridge, code 0 until 10 us, 255 until 20 us, 0 until 30 us
.include $ROOT/benches/correct_drive.inc


* KLU solver
.options klu
.control
save outp outn xdut.in xdut.xvi.t4 xdut.pbias
tran 0.2u 30u
let vdiff = v(outp) - v(outn)
let follower_vds = v(xdut.in) - v(xdut.xvi.t4)

meas tran v_zero_before avg vdiff from=6u to=10u
meas tran v_full avg vdiff from=16u to=20u
meas tran v_zero_after avg vdiff from=26u to=30u
meas tran vds_follower avg follower_vds from=16u to=20u
meas tran vds_follower_low avg follower_vds from=6u to=10u
meas tran vds_sink avg v(xdut.pbias) from=16u to=20u

let negative = -v_zero_before
if -v_zero_after < negative
  let negative = -v_zero_after
end
let range = v_full
if negative < range
  let range = negative
end

let range_mv = range * 1e3
let full_mv = v_full * 1e3
let zero_before_mv = v_zero_before * 1e3
let zero_after_mv = v_zero_after * 1e3
let vds_follower_mv = vds_follower * 1e3
if vds_follower_low < vds_follower
  let vds_follower_mv = vds_follower_low * 1e3
end
echo "range_mv = $&range_mv"
echo "full_mv = $&full_mv"
echo "zero_before_mv = $&zero_before_mv"
echo "zero_after_mv = $&zero_after_mv"
echo "vds_follower_mv = $&vds_follower_mv"
let vds_sink_mv = vds_sink * 1e3
echo "vds_sink_mv = $&vds_sink_mv"
.endc
.end
