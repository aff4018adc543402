* catchzero supply: current of the DAC's own vdd pin, coarse range
.include $ROOT/catchzero.spice

* supplies, and the reference through its 1 kOhm output
* Vidd carries the DAC's current alone, the bridge has its own source.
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

* code 255 with a mid-scale excursion, so switching current is included
Vcode code_drive 0 PWL(0 {vdd} 20u {vdd} 20.001u 0 25u 0 25.001u {vdd})
Vmsb msb_drive 0 {vdd}
Rcode0 code_drive code0 1k
Rcode1 code_drive code1 1k
Rcode2 code_drive code2 1k
Rcode3 code_drive code3 1k
Rcode4 code_drive code4 1k
Rcode5 code_drive code5 1k
Rcode6 code_drive code6 1k
Rcode7 msb_drive code7 1k
Vrange range_drive 0 0
Rrange range_drive range 1k

xdut vdd_dac 0 vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn catchzero


* KLU solver
.options klu
.control
save vidd#branch vref#branch
tran 0.1u 40u
meas tran idd_static avg i(Vidd) from=10u to=20u
meas tran idd_window avg i(Vidd) from=10u to=40u
meas tran vref_load avg i(Vref) from=10u to=20u
let idd_ua = idd_window * 1e6
let idd_static_ua = idd_static * 1e6
let vref_load_ua = -vref_load * 1e6
echo "idd_ua is i(Vidd), the DAC's own vdd pin; the bridge has its own source"
echo "idd_ua = $&idd_ua"
echo "idd_static_ua = $&idd_static_ua"
echo "vref_load_ua = $&vref_load_ua"
.endc
.end
