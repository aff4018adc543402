* catchzero poly_noise: a string segment's res_high_po against a plain resistor of its value

* the kit's segment and a plain 40 kOhm resistor, each fed 1 uA
Ipoly 0 poly_check dc 1u ac 1
Xpoly poly_check 0 0 sky130_fd_pr__res_high_po_1p41 L=176
Iplain 0 plain_check dc 1u ac 1
Rplain plain_check 0 40k
Vdummy supply 0 {vdd}

.control
set num_threads=1
op
let poly_ohm = v(poly_check) / 1e-6
set poly_ohm = "$&poly_ohm"
noise v(poly_check) Ipoly dec 20 10 10k
let poly_vn = onoise_total
set poly_vn = "$&poly_vn"
noise v(plain_check) Iplain dec 20 10 10k
let plain_vn = onoise_total
let poly_noise_ratio = $poly_vn / plain_vn / sqrt($poly_ohm / 40e3)
echo "poly_ohm = $poly_ohm"
echo "poly_noise_ratio = $&poly_noise_ratio"
.endc
.end
