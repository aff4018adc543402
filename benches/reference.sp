* catchzero reference: coarse full scale and vref load at vref of 1.1 V, 1.2 V and 1.3 V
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

* code 0 until 15 us, then 255
Vcode code_drive 0 PWL(0 0 15u 0 15.001u {vdd})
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


* KLU solver
.options klu
.control
save outp outn vref#branch
set load = 0

* The source is set to each vref in turn, whatever the corner's vref.
foreach vref_mv 1100 1200 1300
  let source = $vref_mv * 1e-3
  alter Vref dc = $&source
  tran 0.2u 30u
  let vdiff = v(outp) - v(outn)
  meas tran v_zero avg vdiff from=11u to=15u
  meas tran v_full avg vdiff from=26u to=30u
  meas tran i_zero avg i(Vref) from=11u to=15u
  meas tran i_full avg i(Vref) from=26u to=30u

  * full scale over the pin voltage, after the drop in the source's 1 kOhm
  let pin = source + i_full * 1k
  let fs_mv = v_full * 1e3
  let fs_per_volt = fs_mv / pin
  let load_ua = -i_zero * 1e6
  if -i_full * 1e6 > load_ua
    let load_ua = -i_full * 1e6
  end
  let span_mv = (v_full - v_zero) * 1e3
  echo "fs_{$vref_mv}_mv = $&fs_mv"
  echo "span_{$vref_mv}_mv = $&span_mv"
  echo "fs_per_vref_{$vref_mv} = $&fs_per_volt"
  echo "vref_load_{$vref_mv}_ua = $&load_ua"
  set fs_per_volt_$vref_mv = "$&fs_per_volt"
  if load_ua > $load
    set load = "$&load_ua"
  end
end

* full scale over vref at 1.1 V and 1.3 V against its value at 1.2 V
let low = abs($fs_per_volt_1100 / $fs_per_volt_1200 - 1) * 1e6
let high = abs($fs_per_volt_1300 / $fs_per_volt_1200 - 1) * 1e6
let tracking_ppm = low
if high > low
  let tracking_ppm = high
end
echo "tracking_ppm = $&tracking_ppm"
echo "vref_load_ua = $load"
.endc
.end
