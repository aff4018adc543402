* catchzero glitch: major carry, coarse code 127 to 128 and back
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

* code 127 until 3 us, 128 until 6 us, 127 until 9 us, every bit on the same edge
Vlow low_drive 0 PWL(0 {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd})
Vhigh high_drive 0 PWL(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0)
Rcode0 low_drive code0 1k
Rcode1 low_drive code1 1k
Rcode2 low_drive code2 1k
Rcode3 low_drive code3 1k
Rcode4 low_drive code4 1k
Rcode5 low_drive code5 1k
Rcode6 low_drive code6 1k
Rcode7 high_drive code7 1k
Vrange range_drive 0 0
Rrange range_drive range 1k

xdut vdd_dac 0 vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn catchzero


* KLU solver
.options klu
.control
save outp outn
tran 1n 9u 0 5n
let vdiff = v(outp) - v(outn)
wrdata glitch.dat vdiff

meas tran v_before avg vdiff from=2u to=3u
meas tran v_after avg vdiff from=5u to=6u
meas tran v_back avg vdiff from=8u to=9u

* areas over 1 us from each edge, against the settled new code
let error_up = vdiff - v_after
let error_down = vdiff - v_back
let size_up = abs(error_up)
let size_down = abs(error_down)
meas tran area_up integ size_up from=3u to=4u
meas tran area_down integ size_down from=6u to=7u
meas tran net_up integ error_up from=3u to=4u
meas tran net_down integ error_down from=6u to=7u
meas tran peak_up max size_up from=3u to=4u
meas tran peak_down max size_down from=6u to=7u

let area_up_pvs = area_up * 1e12
let area_down_pvs = area_down * 1e12
let net_up_pvs = net_up * 1e12
let net_down_pvs = net_down * 1e12
let area_pvs = area_up_pvs
if area_down_pvs > area_pvs
  let area_pvs = area_down_pvs
end
let peak_uv = peak_up * 1e6
if peak_down > peak_up
  let peak_uv = peak_down * 1e6
end
let step_uv = (v_after - v_before) * 1e6
echo "area_pvs = $&area_pvs"
echo "area_up_pvs = $&area_up_pvs"
echo "area_down_pvs = $&area_down_pvs"
echo "net_up_pvs = $&net_up_pvs"
echo "net_down_pvs = $&net_down_pvs"
echo "peak_uv = $&peak_uv"
echo "step_uv = $&step_uv"
.endc
.end
