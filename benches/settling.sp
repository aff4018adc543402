* catchzero settling: coarse full-scale code steps up and down
.include $ROOT/catchzero.spice

* supplies, and the reference through its 1 kOhm output
Vbridge vbridge 0 {vdd}
Vsupply vsupply 0 {vdd}
Vidd vsupply vdd_dac 0
Vref vref_source 0 {vref}
Rvref vref_source vref 1k

* bridge, four 5 kOhm arms and the PGA input load
Rbridge_pt vbridge outp 5k
Rbridge_pb outp 0 5k
Rbridge_nt vbridge outn 5k
Rbridge_nb outn 0 5k
Cpga_p outp 0 5p
Cpga_n outn 0 5p

* code 0, step to 255 at 10 us, back to 0 at 20 us
Vcode code_drive 0 PWL(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0)
Rcode0 code_drive code0 1k
Rcode1 code_drive code1 1k
Rcode2 code_drive code2 1k
Rcode3 code_drive code3 1k
Rcode4 code_drive code4 1k
Rcode5 code_drive code5 1k
Rcode6 code_drive code6 1k
Rcode7 code_drive code7 1k
Vrange range_drive 0 0
Rrange range_drive range 1k

xdut vdd_dac 0 vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn catchzero

.control
save outp outn xdut.pbias
tran 10n 30u 0 50n
let vdiff = v(outp) - v(outn)
wrdata settling.dat vdiff

meas tran v_zero avg vdiff from=8u to=10u
meas tran v_full avg vdiff from=18u to=20u
meas tran v_zero_end avg vdiff from=28u to=30u
meas tran pbias_zero avg v(xdut.pbias) from=8u to=10u
meas tran pbias_full avg v(xdut.pbias) from=18u to=20u
let half_lsb = 0.5 * (v_full - v_zero) / 255

* last time the error exceeds half an LSB after each step
let error_up = abs(vdiff - v_full)
let error_down = abs(vdiff - v_zero_end)
meas tran t_up when error_up=$&half_lsb cross=last from=10u to=20u
meas tran t_down when error_down=$&half_lsb cross=last from=20u to=30u
let settle_up_us = (t_up - 10u) * 1e6
let settle_down_us = (t_down - 20u) * 1e6
let settle_us = settle_up_us
if settle_down_us > settle_us
  let settle_us = settle_down_us
end

* pbias kick after each step
let kick_up = abs(v(xdut.pbias) - pbias_zero)
let kick_down = abs(v(xdut.pbias) - pbias_full)
meas tran kick_up_peak max kick_up from=10u to=20u
meas tran kick_down_peak max kick_down from=20u to=30u
let pbias_kick_mv = kick_up_peak * 1e3
if kick_down_peak > kick_up_peak
  let pbias_kick_mv = kick_down_peak * 1e3
end

let half_lsb_uv = half_lsb * 1e6
echo "settle_us = $&settle_us"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "pbias_kick_mv = $&pbias_kick_mv"
echo "half_lsb_uv = $&half_lsb_uv"
.endc
.end
