* catchzero noise: DAC noise at the bridge, codes 0 and 255 in both ranges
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

* every code bit from one select, so code is 0 or 255
Vcode code_select 0 0
Bcode code_drive 0 V = {vdd} * v(code_select)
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

* poly noise check: a kit segment against a plain 40 kOhm resistor
Ipoly 0 poly_check 1u
Xpoly poly_check 0 0 sky130_fd_pr__res_high_po_1p41 L=176
Iplain 0 plain_check 1u
Rplain plain_check 0 40k

.control
set worst = 0
foreach rangebit 0 1
  alter Vrange dc = $rangebit
  set rangename = coarse
  if $rangebit = 1
    set rangename = fine
  end
  foreach codebit 0 1
    alter Vcode dc = $codebit
    set codename = 0
    if $codebit = 1
      set codename = 255
    end
    noise v(outp,outn) Vref dec 20 10 10k
    let vn = onoise_total * 1e6
    echo "vn_{$rangename}_{$codename}_uv = $&vn"
    if vn > $worst
      set worst = "$&vn"
    end
  end
end

echo "vn_uv = $worst"

* density at code 255, the third and seventh noise runs above
wrdata noise_coarse_255.dat noise3.onoise_spectrum
wrdata noise_fine_255.dat noise7.onoise_spectrum

* poly resistor noise against thermal noise of its own value
op
let poly_ohm = v(poly_check) / 1e-6
set poly_ohm = "$&poly_ohm"
noise v(poly_check) Vref dec 20 10 10k
let poly_vn = onoise_total
set poly_vn = "$&poly_vn"
noise v(plain_check) Vref dec 20 10 10k
let plain_vn = onoise_total
let poly_noise_ratio = $poly_vn / plain_vn / sqrt($poly_ohm / 40e3)
echo "poly_noise_ratio = $&poly_noise_ratio"
.endc
.end
