* catchzero noise: DAC noise at the bridge, code 255 in both ranges
.include $ROOT/catchzero.spice

* supplies, and the reference through its 1 kOhm output
Vbridge vbridge 0 {vdd}
Vsupply vsupply 0 {vdd}
Vidd vsupply vdd_dac 0
Vref vref_source 0 {vref} ac 1
Rvref vref_source vref 1k noisy=0

* bridge arms noiseless, so only the DAC is counted
Rbridge_pt vbridge outp 5k noisy=0
Rbridge_pb outp 0 5k noisy=0
Rbridge_nt vbridge outn 5k noisy=0
Rbridge_nb outn 0 5k noisy=0
Cpga_p outp 0 5p
Cpga_n outn 0 5p

* every code bit high, code 255; code 0 mirrors it exactly
Vcode code_drive 0 {vdd}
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

.control
set worst = 0
foreach rangebit 0 1
  alter Vrange dc = $rangebit
  set rangename = coarse
  if $rangebit = 1
    set rangename = fine
  end
  noise v(outp,outn) Vref dec 20 10 10k
  let vn = onoise_total * 1e6
  echo "vn_{$rangename}_255_uv = $&vn"
  if vn > $worst
    set worst = "$&vn"
  end
end

echo "vn_uv = $worst"

* density at code 255; each noise run leaves a spectrum and a total plot
wrdata noise_coarse_255.dat noise1.onoise_spectrum
wrdata noise_fine_255.dat noise3.onoise_spectrum
.endc
.end
