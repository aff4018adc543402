* catchzero ota_offset: input offset of cz_ota with both inputs near 0.1 V and its output held at the follower's gate voltage

* The follower's gate sat at 0.967 V to 1.115 V (coarse) and 0.532 V to
* 0.699 V (fine) over the five corners in vi_ratio, so out is held in between.
.param vgate=0.82

* supply and reference
Vsupply vdd 0 {vdd}
Vref vref 0 {vref}

* nbias as cz_vi makes it, vref through six res_high_po_0p35 stripes into an nfet diode
XRbias1 r1 vref 0 sky130_fd_pr__res_high_po_0p35 L=81.22 mult=1 m=1
XRbias2 r2 r1 0 sky130_fd_pr__res_high_po_0p35 L=81.22 mult=1 m=1
XRbias3 r3 r2 0 sky130_fd_pr__res_high_po_0p35 L=81.22 mult=1 m=1
XRbias4 r4 r3 0 sky130_fd_pr__res_high_po_0p35 L=81.22 mult=1 m=1
XRbias5 r5 r4 0 sky130_fd_pr__res_high_po_0p35 L=81.22 mult=1 m=1
XRbias6 nbias r5 0 sky130_fd_pr__res_high_po_0p35 L=81.22 mult=1 m=1
XMdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* the block, inp held at 0.1 V
Vinp inp 0 0.1
xdut vdd 0 inp inn out nbias cz_ota

* Bench loop: inn follows out with a gain of 1e4 about vgate, so a high out
* raises inn and pulls out back down. The drive is bounded to 0.2 V either side
* of inp, because an unbounded one let the operating point settle with inn at
* a thousand volts. The RC only slows the loop and is open at DC.
Vhold hold 0 {vgate}
Bloop drive 0 V = v(inp) + 0.2 * tanh(5e4 * (v(out) - v(hold)))
Rloop drive inn 1g
Cloop inn 0 1u

.options klu
.control
set num_threads=1
save inp inn out nbias
op
let offset_signed_mv = (v(inp) - v(inn)) * 1e3
let offset_mv = abs(offset_signed_mv)
let out_v = v(out)
let nbias_v = v(nbias)
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "out_v = $&out_v"
echo "nbias_v = $&nbias_v"
.endc
.end
