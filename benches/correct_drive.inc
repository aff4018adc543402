* catchzero correct: sources, bridge and code drive shared by correct.sp and macro_correct.sp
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

* code 0 until 10 us, 255 until 20 us, 0 until 30 us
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
