* catchzero array: every cell current of the field alone, at the coarse and the fine unit current

* supplies
Vsupply vdd 0 {vdd}
Vref vref 0 {vref}

* The string, the nbias diode and the mirror's bias are copied from cz_vi and cz_mirror, because they set the unit current and the units' headroom at each corner.

* reference current, vset across one segment (coarse) or all four (fine)
Vforce_c seg_c 0 {vref / 12}
XRseg_c seg_c 0 0 sky130_fd_pr__res_high_po_1p41 L=171.8
Vforce_f seg_f4 0 0
XRseg_f4 seg_f4 seg_f3 0 sky130_fd_pr__res_high_po_1p41 L=171.8
XRseg_f3 seg_f3 seg_f2 0 sky130_fd_pr__res_high_po_1p41 L=171.8
XRseg_f2 seg_f2 seg_f1 0 sky130_fd_pr__res_high_po_1p41 L=171.8
XRseg_f1 seg_f1 0 0 sky130_fd_pr__res_high_po_1p41 L=171.8
Fref_c in 0 Vforce_c -1
Fref_f in 0 Vforce_f -1

* nbias diode
XRnbias nbias vref 0 sky130_fd_pr__res_high_po_0p35 L=490
XMnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* gate line follower
XMfollower vdd in pbias 0 sky130_fd_pr__nfet_03v3_nvt L=0.8 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMsink pbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=5
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* cascode bias
XRcas pcas_source vdd 0 sky130_fd_pr__res_high_po W=0.35 L=190
XMcas_bias pcas pcas pcas_source vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=3
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMcas_sink pcas nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* bridge node at full code, vdd/2 plus 255 units into 2.5 kOhm
Bbridge bridge 0 V = {vdd} / 2 - (i(Vforce_c) + i(Vforce_f)) * 255 / 128 * 2.5k

* Each output is held one switch drop above the bridge node. The lvt switch is a
* resistor here, its on-resistance at 16 coarse units at that corner, and the deck
* tells the corners apart only by vdd and temperature. A cell current moves by
* less than 1e-4 for 50 mV at its output, so the resistor is close enough.
.subckt switch_drop c bridge
Vcell c held 0
Bswitch held bridge I = v(held, bridge) / ({vdd} < 1.7 ? (temper < 0 ? 48k : 15k) : ({vdd} > 1.9 ? (temper < 0 ? 5.4k : 5.6k) : 8.9k))
.ends switch_drop

xswitch0 c0 bridge switch_drop
xswitch1 c1 bridge switch_drop
xswitch2 c2 bridge switch_drop
xswitch3 c3 bridge switch_drop
xswitch4 c4 bridge switch_drop
xswitch5 c5 bridge switch_drop
xswitch6 c6 bridge switch_drop
xswitch7 c7 bridge switch_drop
xswitch8 c8 bridge switch_drop
xswitch9 c9 bridge switch_drop
xswitch10 c10 bridge switch_drop
xswitch11 c11 bridge switch_drop
xswitch12 c12 bridge switch_drop
xswitch13 c13 bridge switch_drop
xswitch14 c14 bridge switch_drop
xswitch15 c15 bridge switch_drop
xswitch16 c16 bridge switch_drop
xswitch17 c17 bridge switch_drop
xswitch18 c18 bridge switch_drop

xdut vdd pbias pcas in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 cz_array


* KLU solver
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set cascode_min = 10
set unit_min = 10
let vset = @Vforce_c[dc]

foreach rangebit 0 1
  set rangename = coarse
  if $rangebit = 1
    set rangename = fine
    alter Vforce_c dc = 0
    alter Vforce_f dc = $&vset
  end
  op

  * cell currents, one row a cell
  let current = vector(19)
  let cell = vector(19)
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let current[$index] = i(v.xswitch{$index}.vcell)
    let vsd = v(xdut.drain{$index}) - v(c{$index})
    if vsd < $cascode_min
      set cascode_min = "$&vsd"
    end
    let vsd = v(vdd) - v(xdut.drain{$index})
    if vsd < $unit_min
      set unit_min = "$&vsd"
    end
  end
  setscale cell
  wrdata {$rangename}.dat current

  let reference_na = -(i(Vforce_c) + i(Vforce_f)) / 128 * 1e9
  let drop_mv = (v(c0) - v(bridge)) * 1e3
  let pbias_v = v(pbias)
  let pcas_v = v(pcas)
  let in_v = v(in)
  echo "reference_unit_{$rangename}_na = $&reference_na"
  echo "switch_drop_{$rangename}_mv = $&drop_mv"
  echo "pbias_{$rangename}_v = $&pbias_v"
  echo "pcas_{$rangename}_v = $&pcas_v"
  echo "in_{$rangename}_v = $&in_v"
end

* least source-drain voltage over both ranges
let cascode_vsd_min_mv = $cascode_min * 1e3
let unit_vsd_min_mv = $unit_min * 1e3
echo "cascode_vsd_min_mv = $&cascode_vsd_min_mv"
echo "unit_vsd_min_mv = $&unit_vsd_min_mv"
.endc
.end
