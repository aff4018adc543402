* catchzero steer_charge: charge that one unary switch pair injects into the bridge at a gate edge

* supplies
Vsupply vdd 0 {vdd}
Vbridge vbridge 0 {vdd}

* bridge, four 5 kOhm arms and the PGA input load
Rbridge_pt vbridge outp 5k
Rbridge_pb outp 0 5k
Rbridge_nt vbridge outn 5k
Rbridge_nb outn 0 5k
Cpga_p outp 0 5p
Cpga_n outn 0 5p

* output currents, read at the switches' pins
Vsense_p outp_pin outp 0
Vsense_n outn_pin outn 0

* cascode bias, copied from cz_mirror
XRcas pcas_source vdd 0 sky130_fd_pr__res_high_po W=0.35 L=190
XMcas_bias pcas pcas pcas_source vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=3
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Icas_sink pcas 0 1u

* Cell 7 switches, so it gets the field's 16 coarse units as a source and its
* own cascode, which sets the capacitance that its switches' sources see.
Iunits7 vdd unit7 {16 * 20n}
XMcas7 c7 pcas unit7 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* route from the field, as estimated in the top level
Croute7 c7 vdd 50f

* static cells, code 7 in the upper nibble and 12 in the lower
I0 vdd c0 {16 * 20n}
I1 vdd c1 {16 * 20n}
I2 vdd c2 {16 * 20n}
I3 vdd c3 {16 * 20n}
I4 vdd c4 {16 * 20n}
I5 vdd c5 {16 * 20n}
I6 vdd c6 {16 * 20n}
I8 vdd c8 {16 * 20n}
I9 vdd c9 {16 * 20n}
I10 vdd c10 {16 * 20n}
I11 vdd c11 {16 * 20n}
I12 vdd c12 {16 * 20n}
I13 vdd c13 {16 * 20n}
I14 vdd c14 {16 * 20n}
I15 vdd c15 {8 * 20n}
I16 vdd c16 {4 * 20n}
I17 vdd c17 {2 * 20n}
I18 vdd c18 {1 * 20n}

* Cell 7's gates are driven as the decoder drives them, gp7 by a clkinv_1 and
* gn7 by a buf_1 from code7, so both edges carry the cells' real skew.
Vcode code_drive 0 PWL(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0)
Rcode code_drive code7 1k
Xinv code7 0 0 vdd vdd gp7 sky130_fd_sc_hd__clkinv_1
Xbuf code7 0 0 vdd vdd gn7 sky130_fd_sc_hd__buf_1

xdut vdd outp_pin outn_pin
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18
+ 0 0 0 0 0 0 0 gp7 vdd vdd vdd vdd vdd vdd vdd 0 0 vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd gn7 0 0 0 0 0 0 0 vdd vdd 0 0
+ cz_steer

* The sense sources carry 2.5 uA each, which the default reltol holds only to
* a few nA, and that integrates to tenths of a femtocoulomb over the window.
.options reltol=1e-6 abstol=1e-15


* KLU solver
.options klu
.control
save i(Vsense_p) i(Vsense_n) vdd gp7 gn7 outp outn c7
tran 10p 1u 0 0.5n
let idiff = i(Vsense_p) - i(Vsense_n)
let half = v(vdd)[0] / 2

* edge times, midway between the two gate crossings
meas tran tp_on when v(gp7)=$&half fall=1
meas tran tn_off when v(gn7)=$&half rise=1
meas tran tp_off when v(gp7)=$&half rise=1
meas tran tn_on when v(gn7)=$&half fall=1
let edge_on = (tp_on + tn_off) / 2
let edge_off = (tp_off + tn_on) / 2

* steady differential currents before and after each edge
meas tran d_before_on avg idiff from=150n to=198n
meas tran d_after_on avg idiff from=500n to=598n
meas tran d_after_off avg idiff from=900n to=1u

* The window runs 100 ns past each edge, eight bridge time constants (2.5 kOhm
* and 5 pF), because the block's own capacitance on outp and outn keeps taking
* charge until the bridge nodes have moved to their new level.
let start_on = 198n
let stop_on = edge_on + 100n
let start_off = 598n
let stop_off = edge_off + 100n
meas tran q_on integ idiff from=$&start_on to=$&stop_on
meas tran q_off integ idiff from=$&start_off to=$&stop_off
let excess_on = q_on - d_before_on * (edge_on - start_on) - d_after_on * (stop_on - edge_on)
let excess_off = q_off - d_after_on * (edge_off - start_off) - d_after_off * (stop_off - edge_off)

let charge_on_fc = excess_on * 1e15
let charge_off_fc = excess_off * 1e15
let charge_fc = abs(charge_on_fc)
if abs(charge_off_fc) > charge_fc
  let charge_fc = abs(charge_off_fc)
end
let step_na = (d_after_on - d_before_on) * 1e9
let skew_ps = (tn_off - tp_on) * 1e12
echo "charge_on_fc = $&charge_on_fc"
echo "charge_off_fc = $&charge_off_fc"
echo "charge_fc = $&charge_fc"
echo "step_na = $&step_na"
echo "skew_ps = $&skew_ps"
.endc
.end
