* catchzero vi_ratio: coarse over fine current of the V-to-I converter with its OTA, loaded by the mirror input
.include $ROOT/build/spice/cz_ota.spice
.include $ROOT/build/spice/cz_array.spice
.include $ROOT/build/spice/cz_mirror.spice
.include $ROOT/build/spice/cz_steer.spice

* supply, and the reference through its 1 kOhm output
Vsupply vdd 0 {vdd}
Vref vref_source 0 {vref}
Rvref vref_source vref 1k

* sense switch gates from one select, coarse at 0 and fine at 1
Vrange range_select 0 0
Bsense_c sense_c_drive 0 V = {vdd} * (1 - v(range_select))
Bsense_f sense_f_drive 0 V = {vdd} * v(range_select)
Rsense_c sense_c_drive sense_c 1k
Rsense_f sense_f_drive sense_f 1k

* V-to-I converter and its OTA
xdut vdd 0 vref nbias vset vsense gate in sense_c sense_f cz_vi
xota vdd 0 vset vsense gate nbias cz_ota

* mirror input as in the DAC: the field's reference units and the active input
* The reference branch's current is read in a 0 V source between the field and the follower.
Vbranch in_field in 0
xmirror vdd 0 nbias in in pbias pcas cz_mirror
xarray vdd pbias pcas in_field
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 cz_array

* cell outputs through the steering switches at code 0, every cell on outn
xsteer vdd outp outn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cz_steer

* bridge from its own supply, four 5 kOhm arms
Vbridge vbridge 0 {vdd}
Rbridge_pt vbridge outp 5k
Rbridge_pb outp 0 5k
Rbridge_nt vbridge outn 5k
Rbridge_nb outn 0 5k


* KLU solver
.options klu
.control
set num_threads=1
save i(Vbranch) vset vsense in xdut.t4

* each op is a new plot, so the coarse figures are kept as variables
op
let coarse = i(Vbranch)
let offset = (v(vsense) - v(vset)) * 1e6
let in_v = v(in)
let follower_mv = (v(in) - v(xdut.t4)) * 1e3
set coarse = "$&coarse"
set offset_coarse = "$&offset"
set in_coarse = "$&in_v"
set follower_coarse = "$&follower_mv"

alter Vrange dc = 1
op
let fine = i(Vbranch)
let offset = (v(vsense) - v(vset)) * 1e6
let in_v = v(in)
let follower_mv = (v(in) - v(xdut.t4)) * 1e3
let i_coarse_ua = $coarse * 1e6
let i_fine_ua = fine * 1e6
let ratio = $coarse / fine
echo "i_coarse_ua = $&i_coarse_ua"
echo "i_fine_ua = $&i_fine_ua"
echo "loop_error_coarse_uv = $offset_coarse"
echo "loop_error_fine_uv = $&offset"
echo "in_coarse_v = $in_coarse"
echo "in_fine_v = $&in_v"
echo "vds_follower_coarse_mv = $follower_coarse"
echo "vds_follower_fine_mv = $&follower_mv"
echo "ratio = $&ratio"
.endc
.end
