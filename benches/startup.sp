* catchzero startup: vdd ramp at code 255 in each range
.include $ROOT/catchzero.spice

* vdd ramps from 0 in 10 us, vref is already there
Vbridge vbridge 0 PWL(0 0 1u 0 11u {vdd})
Vsupply vsupply 0 PWL(0 0 1u 0 11u {vdd})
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

* code pins follow the supply, so the code is 255 throughout
Bcode code_drive 0 V = v(vsupply)
Rcode0 code_drive code0 1k
Rcode1 code_drive code1 1k
Rcode2 code_drive code2 1k
Rcode3 code_drive code3 1k
Rcode4 code_drive code4 1k
Rcode5 code_drive code5 1k
Rcode6 code_drive code6 1k
Rcode7 code_drive code7 1k
Vrange range_select 0 0
Brange range_drive 0 V = v(vsupply) * v(range_select)
Rrange range_drive range 1k

xdut vdd_dac 0 vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn catchzero


* KLU solver
.options klu
.control
save outp outn

* coarse
tran 0.2u 200u 0 0.5u
let vdiff = v(outp) - v(outn)
meas tran v_final avg vdiff from=190u to=200u
let half_lsb = v_final / 255
let error = abs(vdiff - v_final)
meas tran t_last when error=$&half_lsb cross=last from=10u to=200u
let coarse_us = (t_last - 10e-6) * 1e6
let coarse_final_mv = v_final * 1e3
echo "settle_coarse_us = $&coarse_us"
echo "final_coarse_mv = $&coarse_final_mv"
set coarse_us = "$&coarse_us"
set coarse_final_mv = "$&coarse_final_mv"

* fine
alter Vrange dc = 1
tran 0.2u 200u 0 0.5u
let vdiff = v(outp) - v(outn)
meas tran v_final avg vdiff from=190u to=200u
let half_lsb = v_final / 255
let error = abs(vdiff - v_final)
meas tran t_last when error=$&half_lsb cross=last from=10u to=200u
let fine_us = (t_last - 10e-6) * 1e6
let fine_final_mv = v_final * 1e3
echo "settle_fine_us = $&fine_us"
echo "final_fine_mv = $&fine_final_mv"

* a loop that never started has no final value to settle to, so it gets no figure
let settle_us = $coarse_us
if fine_us > settle_us
  let settle_us = fine_us
end
let started = 1
if $coarse_final_mv < 8
  echo "coarse range did not reach its current: startup failed"
  let started = 0
end
if fine_final_mv < 2
  echo "fine range did not reach its current: startup failed"
  let started = 0
end
if started = 1
  echo "settle_us = $&settle_us"
end
.endc
.end
