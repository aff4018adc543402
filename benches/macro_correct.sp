* catchzero macro_correct: coarse code 0, 255 and back to 0 on the drawn macro
.include $ROOT/catchzero.spice

* sources, bridge, code 0 until 10 us, 255 until 20 us, 0 until 30 us
.include $ROOT/benches/correct_drive.inc

.options klu
.control
save outp outn
tran 0.2u 30u
let vdiff = v(outp) - v(outn)
meas tran v_zero_before avg vdiff from=6u to=10u
meas tran v_full avg vdiff from=16u to=20u
meas tran v_zero_after avg vdiff from=26u to=30u

* the correctable offset is the smallest of the three full-scale ends
let range_mv = v_full * 1e3
if -v_zero_before * 1e3 < range_mv
  let range_mv = -v_zero_before * 1e3
end
if -v_zero_after * 1e3 < range_mv
  let range_mv = -v_zero_after * 1e3
end
let full_mv = v_full * 1e3
let zero_mv = v_zero_before * 1e3
echo "range_mv = $&range_mv"
echo "full_mv = $&full_mv"
echo "zero_mv = $&zero_mv"
.endc
.end
