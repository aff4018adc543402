* catchzero range_change: code 200 held, range toggled to fine and back to coarse
.include $ROOT/catchzero.spice

* supplies, and vref through the reference's output resistance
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

* code 200 held (binary 11001000)
Vcode_high code_high 0 {vdd}
Vcode_low code_low 0 0
Rcode0 code_low code0 1k
Rcode1 code_low code1 1k
Rcode2 code_low code2 1k
Rcode3 code_high code3 1k
Rcode4 code_low code4 1k
Rcode5 code_low code5 1k
Rcode6 code_high code6 1k
Rcode7 code_high code7 1k

* coarse until 5 us, fine until 50 us, coarse again until 95 us
Vrange range_drive 0 PWL(0 0 5u 0 5.001u {vdd} 50u {vdd} 50.001u 0)
Rrange range_drive range 1k

xdut vdd_dac 0 vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn catchzero


* KLU solver
.options klu
.control
save outp outn xdut.in
tran 20n 95u 0 50n
let vdiff = v(outp) - v(outn)

* settled values of each range
meas tran v_coarse avg vdiff from=4u to=5u
meas tran v_fine avg vdiff from=49u to=50u
meas tran v_coarse_end avg vdiff from=94u to=95u

* half an LSB is V(200) / 145 in either range
let half_lsb_fine = abs(v_fine) / 145
let half_lsb_coarse = abs(v_coarse_end) / 145

* settling after each toggle, to half an LSB of the new range
let error_fine = abs(vdiff - v_fine)
let error_coarse = abs(vdiff - v_coarse_end)
meas tran t_fine when error_fine=$&half_lsb_fine cross=last from=5u to=50u
meas tran t_coarse when error_coarse=$&half_lsb_coarse cross=last from=50u to=95u
let settle_to_fine_us = (t_fine - 5u) * 1e6
let settle_to_coarse_us = (t_coarse - 50u) * 1e6
let settle_us = settle_to_fine_us
if settle_to_coarse_us > settle_us
  let settle_us = settle_to_coarse_us
end

* excursion beyond the two settled values, each direction
meas tran high_to_fine max vdiff from=5u to=50u
meas tran low_to_fine min vdiff from=5u to=50u
meas tran high_to_coarse max vdiff from=50u to=95u
meas tran low_to_coarse min vdiff from=50u to=95u
let top = v_coarse
let bottom = v_fine
if v_fine > v_coarse
  let top = v_fine
  let bottom = v_coarse
end
let excursion_to_fine_mv = (high_to_fine - top) * 1e3
if bottom - low_to_fine > high_to_fine - top
  let excursion_to_fine_mv = (bottom - low_to_fine) * 1e3
end
if excursion_to_fine_mv < 0
  let excursion_to_fine_mv = 0
end

let top = v_coarse_end
let bottom = v_fine
if v_fine > v_coarse_end
  let top = v_fine
  let bottom = v_coarse_end
end
let excursion_to_coarse_mv = (high_to_coarse - top) * 1e3
if bottom - low_to_coarse > high_to_coarse - top
  let excursion_to_coarse_mv = (bottom - low_to_coarse) * 1e3
end
if excursion_to_coarse_mv < 0
  let excursion_to_coarse_mv = 0
end

let excursion_mv = excursion_to_fine_mv
if excursion_to_coarse_mv > excursion_mv
  let excursion_mv = excursion_to_coarse_mv
end

* mirror input node, lowest point after either toggle
meas tran in_min min v(xdut.in) from=5u to=95u

let coarse_mv = v_coarse * 1e3
let fine_mv = v_fine * 1e3
echo "excursion_mv = $&excursion_mv"
echo "excursion_to_fine_mv = $&excursion_to_fine_mv"
echo "excursion_to_coarse_mv = $&excursion_to_coarse_mv"
echo "settle_us = $&settle_us"
echo "settle_to_fine_us = $&settle_to_fine_us"
echo "settle_to_coarse_us = $&settle_to_coarse_us"
echo "coarse_mv = $&coarse_mv"
echo "fine_mv = $&fine_mv"
echo "in_min_v = $&in_min"
.endc
.end
