* catchzero transfer: basis codes of both ranges, each held 4 us
.include $ROOT/catchzero.spice

* DNL needs microvolts on nodes near 0.9 V
.options reltol=1e-5 vntol=1e-9 abstol=1e-14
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

* Codes, one a period: 0 1 2 4 8 16 32 ... 240, then 255 170 127 85 15.
* The code of slot j is applied at j * period and read at (j + 1) * period,
* so the slots run up in small steps and each code settles for 4 us. The
* last five are not basis codes and check the sum; mismatch samples stop
* before them.
.param period = 4.001u
.csparam period = {period}
.csparam mismatch = {MC_MM_SWITCH}
Vcode0 bit0 0 PWL(0 0 {1*period} 0 {1*period+1n} {vdd} {2*period} {vdd} {2*period+1n} 0
+ {20*period} 0 {20*period+1n} {vdd} {21*period} {vdd} {21*period+1n} 0 {22*period} 0 {22*period+1n} {vdd})
Vcode1 bit1 0 PWL(0 0 {2*period} 0 {2*period+1n} {vdd} {3*period} {vdd} {3*period+1n} 0
+ {20*period} 0 {20*period+1n} {vdd} {23*period} {vdd} {23*period+1n} 0 {24*period} 0 {24*period+1n} {vdd})
Vcode2 bit2 0 PWL(0 0 {3*period} 0 {3*period+1n} {vdd} {4*period} {vdd} {4*period+1n} 0
+ {20*period} 0 {20*period+1n} {vdd} {21*period} {vdd} {21*period+1n} 0 {22*period} 0 {22*period+1n} {vdd})
Vcode3 bit3 0 PWL(0 0 {4*period} 0 {4*period+1n} {vdd} {5*period} {vdd} {5*period+1n} 0
+ {20*period} 0 {20*period+1n} {vdd} {23*period} {vdd} {23*period+1n} 0 {24*period} 0 {24*period+1n} {vdd})
Vcode4 bit4 0 PWL(0 0 {5*period} 0 {5*period+1n} {vdd} {6*period} {vdd} {6*period+1n} 0
+ {7*period} 0 {7*period+1n} {vdd} {8*period} {vdd} {8*period+1n} 0 {9*period} 0 {9*period+1n} {vdd}
+ {10*period} {vdd} {10*period+1n} 0 {11*period} 0 {11*period+1n} {vdd} {12*period} {vdd} {12*period+1n} 0
+ {13*period} 0 {13*period+1n} {vdd} {14*period} {vdd} {14*period+1n} 0 {15*period} 0 {15*period+1n} {vdd}
+ {16*period} {vdd} {16*period+1n} 0 {17*period} 0 {17*period+1n} {vdd} {18*period} {vdd} {18*period+1n} 0
+ {19*period} 0 {19*period+1n} {vdd} {21*period} {vdd} {21*period+1n} 0 {22*period} 0 {22*period+1n} {vdd}
+ {24*period} {vdd} {24*period+1n} 0)
Vcode5 bit5 0 PWL(0 0 {6*period} 0 {6*period+1n} {vdd} {8*period} {vdd} {8*period+1n} 0
+ {10*period} 0 {10*period+1n} {vdd} {12*period} {vdd} {12*period+1n} 0 {14*period} 0 {14*period+1n} {vdd}
+ {16*period} {vdd} {16*period+1n} 0 {18*period} 0 {18*period+1n} {vdd} {23*period} {vdd} {23*period+1n} 0)
Vcode6 bit6 0 PWL(0 0 {8*period} 0 {8*period+1n} {vdd} {12*period} {vdd} {12*period+1n} 0
+ {16*period} 0 {16*period+1n} {vdd} {21*period} {vdd} {21*period+1n} 0 {22*period} 0 {22*period+1n} {vdd}
+ {24*period} {vdd} {24*period+1n} 0)
Vcode7 bit7 0 PWL(0 0 {12*period} 0 {12*period+1n} {vdd} {22*period} {vdd} {22*period+1n} 0)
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
save outp outn vdd_dac code0 code1 code2 code3 code4 code5 code6 code7 xdut.vset xdut.vsense
save xdut.c0 xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.c6 xdut.c7 xdut.c8 xdut.c9
save xdut.c10 xdut.c11 xdut.c12 xdut.c13 xdut.c14 xdut.c15 xdut.c16 xdut.c17 xdut.c18
save xdut.xarray.drain0 xdut.xarray.drain1 xdut.xarray.drain2 xdut.xarray.drain3
save xdut.xarray.drain4 xdut.xarray.drain5 xdut.xarray.drain6 xdut.xarray.drain7
save xdut.xarray.drain8 xdut.xarray.drain9 xdut.xarray.drain10 xdut.xarray.drain11
save xdut.xarray.drain12 xdut.xarray.drain13 xdut.xarray.drain14 xdut.xarray.drain15
save xdut.xarray.drain16 xdut.xarray.drain17 xdut.xarray.drain18

* 20 basis slots, and 5 more in a run without mismatch
let slots = 20
if mismatch = 0
  let slots = 25
end
let stop = slots * period

* coarse, then fine
foreach rangebit 0 1
  alter Vrange dc = $rangebit
  set rangename = coarse
  if $rangebit = 1
    set rangename = fine
  end

  tran $&period $&stop 0 0.1u
  let steps = length(time)
  echo "time_steps_{$rangename} = $&steps"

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

  * Each slot is read at the end of its period, where the next edge has
  * not yet begun, and its code is read back from the pins.
  linearize
  let last = length(time) - 1
  let half = v(vdd_dac)[0] / 2
  let pins = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half)
  let pins = pins + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half)
  let pins = pins + 64 * (v(code6) gt half) + 128 * (v(code7) gt half)
  let code = pins[1,last]
  let vdiff = v(outp)[1,last] - v(outn)[1,last]
  setscale code
  wrdata {$rangename}_basis.dat vdiff
end

* smallest source-drain voltages over both runs
let cascode_vsd_min_mv = $cascode_min * 1e3
let unit_vsd_min_mv = $unit_min * 1e3
echo "cascode_vsd_min_mv = $&cascode_vsd_min_mv"
echo "unit_vsd_min_mv = $&unit_vsd_min_mv"
.endc
.end
