* catchzero vi_ratio: coarse over fine current of the V-to-I converter with its OTA
.include $ROOT/build/spice/cz_ota.spice

* supply, and the reference through its 1 kOhm output
Vsupply vdd 0 {vdd}
Vref vref_source 0 {vref}
Rvref vref_source vref 1k

* mirror input node held where the whole DAC puts it
Vin in 0 {vdd - 0.6}

* sense switch gates from one select, coarse at 0 and fine at 1
Vrange range_select 0 0
Bsense_c sense_c_drive 0 V = {vdd} * (1 - v(range_select))
Bsense_f sense_f_drive 0 V = {vdd} * v(range_select)
Rsense_c sense_c_drive sense_c 1k
Rsense_f sense_f_drive sense_f 1k

xdut vdd 0 vref nbias vset vsense gate in sense_c sense_f cz_vi
xota vdd 0 vset vsense gate nbias cz_ota

.control
save i(Vin) vset vsense

* each op is a new plot, so the coarse figures are kept as variables
op
let coarse = -i(Vin)
let offset = (v(vsense) - v(vset)) * 1e6
set coarse = "$&coarse"
set offset_coarse = "$&offset"

alter Vrange dc = 1
op
let fine = -i(Vin)
let offset = (v(vsense) - v(vset)) * 1e6
let i_coarse_ua = $coarse * 1e6
let i_fine_ua = fine * 1e6
let ratio = $coarse / fine
echo "i_coarse_ua = $&i_coarse_ua"
echo "i_fine_ua = $&i_fine_ua"
echo "loop_error_coarse_uv = $offset_coarse"
echo "loop_error_fine_uv = $&offset"
echo "ratio = $&ratio"
.endc
.end
