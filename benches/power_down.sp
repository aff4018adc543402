* catchzero power_down: vref pulled to 0 V and back, code 255, coarse range
.include $ROOT/catchzero.spice

* supplies, and the reference through its 1 kOhm output, pulled to 0 V from
* 10 us to 60 us
Vbridge vbridge 0 {vdd}
Vsupply vsupply 0 {vdd}
Vidd vsupply vdd_dac 0
Vref vref_source 0 PWL(0 {vref} 10u {vref} 10.1u 0 60u 0 60.1u {vref})
Rvref vref_source vref 1k

* bridge, four 5 kOhm arms and the PGA input load
Rbridge_pt vbridge outp 5k
Rbridge_pb outp 0 5k
Rbridge_nt vbridge outn 5k
Rbridge_nb outn 0 5k
Cpga_p outp 0 5p
Cpga_n outn 0 5p

* code 255, coarse range
Vcode code_drive 0 {vdd}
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

.options klu
.control
save outp outn vidd#branch
tran 0.2u 150u 0 0.5u
let vdiff = v(outp) - v(outn)

* supply current with vref at 0 V: the mean from 30 us to 50 us after the pull, while
* the lines still discharge
meas tran idd_on avg i(Vidd) from=5u to=10u
meas tran idd_off avg i(Vidd) from=40u to=60u
meas tran v_on avg vdiff from=5u to=10u
meas tran v_off avg vdiff from=40u to=60u
meas tran v_final avg vdiff from=140u to=150u

* from vref's return until the bridge voltage stays within half an LSB
let half_lsb = v_final / 255
let error = abs(vdiff - v_final)
meas tran t_last when error=$&half_lsb cross=last from=60.1u to=150u
let recovery_us = (t_last - 60.1u) * 1e6
let idd_on_ua = idd_on * 1e6
let idd_off_na = idd_off * 1e9
let v_off_mv = v_off * 1e3
let final_mv = v_final * 1e3
let return_uv = (v_final - v_on) * 1e6
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
echo "v_off_mv = $&v_off_mv"
echo "final_mv = $&final_mv"
echo "return_uv = $&return_uv"
echo "recovery_us = $&recovery_us"
.endc
.end
