* catchzero settling: full-scale code steps up and down, coarse range, and fine without mismatch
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

* code 0, step to 255 at 2 us, back to 0 at 12 us
Vcode code_drive 0 PWL(0 0 2u 0 2.001u {vdd} 8u {vdd} 8.001u 0)
Rcode0 code_drive code0 1k
Rcode1 code_drive code1 1k
Rcode2 code_drive code2 1k
Rcode3 code_drive code3 1k
Rcode4 code_drive code4 1k
Rcode5 code_drive code5 1k
Rcode6 code_drive code6 1k
Rcode7 code_drive code7 1k
Vrange range_select 0 0
Brange range_drive 0 V = {vdd} * v(range_select)
Rrange range_drive range 1k

xdut vdd_dac 0 vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn catchzero

* The fine range is a datasheet figure, so mismatch samples skip it.
.csparam mismatch = {MC_MM_SWITCH}


* KLU solver
.options klu
.control
save outp outn xdut.pbias

* coarse
tran 10n 14u 0 50n
let vdiff = v(outp) - v(outn)
wrdata settling.dat vdiff

meas tran v_zero avg vdiff from=1u to=2u
meas tran v_full avg vdiff from=7u to=8u
meas tran v_zero_end avg vdiff from=13u to=14u
meas tran pbias_zero avg v(xdut.pbias) from=1u to=2u
meas tran pbias_full avg v(xdut.pbias) from=7u to=8u
let half_lsb = 0.5 * (v_full - v_zero) / 255

* last time the error exceeds half an LSB after each step
let error_up = abs(vdiff - v_full)
let error_down = abs(vdiff - v_zero_end)
meas tran t_up when error_up=$&half_lsb cross=last from=2u to=8u
meas tran t_down when error_down=$&half_lsb cross=last from=8u to=14u
let settle_up_us = (t_up - 2u) * 1e6
let settle_down_us = (t_down - 8u) * 1e6
let settle_us = settle_up_us
if settle_down_us > settle_us
  let settle_us = settle_down_us
end

* pbias kick after each step
let kick_up = abs(v(xdut.pbias) - pbias_zero)
let kick_down = abs(v(xdut.pbias) - pbias_full)
meas tran kick_up_peak max kick_up from=2u to=8u
meas tran kick_down_peak max kick_down from=8u to=14u
let pbias_kick_mv = kick_up_peak * 1e3
if kick_down_peak > kick_up_peak
  let pbias_kick_mv = kick_down_peak * 1e3
end

let half_lsb_uv = half_lsb * 1e6
echo "step_up_us = 2"
echo "step_down_us = 8"
echo "settle_us = $&settle_us"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "pbias_kick_mv = $&pbias_kick_mv"
echo "half_lsb_uv = $&half_lsb_uv"

* fine, to half a fine LSB
if mismatch = 0
  alter Vrange dc = 1
  tran 10n 14u 0 50n
  let vdiff = v(outp) - v(outn)
  wrdata settling_fine.dat vdiff

  meas tran v_zero_fine avg vdiff from=1u to=2u
  meas tran v_full_fine avg vdiff from=7u to=8u
  meas tran v_zero_end_fine avg vdiff from=13u to=14u
  let half_lsb_fine = 0.5 * (v_full_fine - v_zero_fine) / 255
  let error_up = abs(vdiff - v_full_fine)
  let error_down = abs(vdiff - v_zero_end_fine)
  meas tran t_up_fine when error_up=$&half_lsb_fine cross=last from=2u to=8u
  meas tran t_down_fine when error_down=$&half_lsb_fine cross=last from=8u to=14u
  let settle_fine_up_us = (t_up_fine - 2u) * 1e6
  let settle_fine_down_us = (t_down_fine - 8u) * 1e6
  let settle_fine_us = settle_fine_up_us
  if settle_fine_down_us > settle_fine_us
    let settle_fine_us = settle_fine_down_us
  end
  let half_lsb_fine_uv = half_lsb_fine * 1e6
  echo "settle_fine_us = $&settle_fine_us"
  echo "settle_fine_up_us = $&settle_fine_up_us"
  echo "settle_fine_down_us = $&settle_fine_down_us"
  echo "half_lsb_fine_uv = $&half_lsb_fine_uv"
end
.endc
.end
