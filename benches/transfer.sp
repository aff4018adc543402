* catchzero transfer: code sweep of both ranges, one code every 0.5 us
.include $ROOT/catchzero.spice

* DNL needs microvolts on nodes near 0.9 V
.options reltol=1e-4 vntol=1e-9 abstol=1e-14
* the sparse KLU solver takes the same time steps about 30% faster
.options klu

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

* The code counts up every 0.5 us. Each code is applied 0.45 us before its
* sample time and held 0.05 us past it, and bit k is a clock of period 2^k us.
Vcode0 bit0 0 PULSE(0 {vdd} 0.05u 1n 1n 0.5u 1u)
Vcode1 bit1 0 PULSE(0 {vdd} 0.55u 1n 1n 1u 2u)
Vcode2 bit2 0 PULSE(0 {vdd} 1.55u 1n 1n 2u 4u)
Vcode3 bit3 0 PULSE(0 {vdd} 3.55u 1n 1n 4u 8u)
Vcode4 bit4 0 PULSE(0 {vdd} 7.55u 1n 1n 8u 16u)
Vcode5 bit5 0 PULSE(0 {vdd} 15.55u 1n 1n 16u 32u)
Vcode6 bit6 0 PULSE(0 {vdd} 31.55u 1n 1n 32u 64u)
Vcode7 bit7 0 PULSE(0 {vdd} 63.55u 1n 1n 64u 128u)
Rcode0 bit0 code0 1k
Rcode1 bit1 code1 1k
Rcode2 bit2 code2 1k
Rcode3 bit3 code3 1k
Rcode4 bit4 code4 1k
Rcode5 bit5 code5 1k
Rcode6 bit6 code6 1k
Rcode7 bit7 code7 1k
Vrange range_select 0 0
Brange range_drive 0 V = {vdd} * v(range_select)
Rrange range_drive range 1k

xdut vdd_dac 0 vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn catchzero

.control
set cascode_min = 10
set unit_min = 10
set wr_singlescale
set wr_vecnames
save outp outn xdut.vset xdut.vsense vdd_dac
save xdut.c0 xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.c6 xdut.c7 xdut.c8 xdut.c9
save xdut.c10 xdut.c11 xdut.c12 xdut.c13 xdut.c14 xdut.c15 xdut.c16 xdut.c17 xdut.c18
save xdut.xarray.drain0 xdut.xarray.drain1 xdut.xarray.drain2 xdut.xarray.drain3
save xdut.xarray.drain4 xdut.xarray.drain5 xdut.xarray.drain6 xdut.xarray.drain7
save xdut.xarray.drain8 xdut.xarray.drain9 xdut.xarray.drain10 xdut.xarray.drain11
save xdut.xarray.drain12 xdut.xarray.drain13 xdut.xarray.drain14 xdut.xarray.drain15
save xdut.xarray.drain16 xdut.xarray.drain17 xdut.xarray.drain18

* coarse, then fine
foreach rangebit 0 1
  alter Vrange dc = $rangebit
  set rangename = coarse
  if $rangebit = 1
    set rangename = fine
  end

  tran 0.5u 127.5u 0 0.1u
  let steps = length(time)
  echo "time_steps_{$rangename} = $&steps"
  linearize
  let code = time * 1e6 / 0.5
  setscale code
  let vdiff = v(outp) - v(outn)
  wrdata {$rangename}.dat vdiff

  * the offset only reaches full scale in the coarse range
  if $rangebit = 0
    let ota_offset_mv = mean(v(xdut.vset) - v(xdut.vsense)) * 1e3
    echo "ota_offset_mv = $&ota_offset_mv"
  end

  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let vsd = vecmin(v(xdut.xarray.drain$cell) - v(xdut.c$cell))
    if vsd < $cascode_min
      set cascode_min = "$&vsd"
    end
    let vsd = vecmin(v(vdd_dac) - v(xdut.xarray.drain$cell))
    if vsd < $unit_min
      set unit_min = "$&vsd"
    end
  end
end

* smallest source-drain voltages over both sweeps
let cascode_vsd_min_mv = $cascode_min * 1e3
let unit_vsd_min_mv = $unit_min * 1e3
echo "cascode_vsd_min_mv = $&cascode_vsd_min_mv"
echo "unit_vsd_min_mv = $&unit_vsd_min_mv"
.endc
.end
