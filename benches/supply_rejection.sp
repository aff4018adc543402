* catchzero supply_rejection: the bridge voltage's change against the DAC's vdd, code 255, coarse range
.include $ROOT/catchzero.spice

* The DAC's supply carries the test signal. The bridge keeps its own source,
* so that only the DAC's own rejection is measured.
Vbridge vbridge 0 {vdd}
Vsupply vdd_dac 0 DC {vdd} AC 1
Vref vref_source 0 {vref}
Rvref vref_source vref 1k

* bridge, four 5 kOhm arms and the PGA input load
Rbridge_pt vbridge outp 5k
Rbridge_pb outp 0 5k
Rbridge_nt vbridge outn 5k
Rbridge_nb outn 0 5k
Cpga_p outp 0 5p
Cpga_n outn 0 5p

* code 255 and the coarse range from AB-1's logic supply
Vcode code_drive 0 {vdd}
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

.options klu
.control
* DC: the small-signal transfer from the DAC's vdd to the bridge voltage
op
let full_mv = (v(outp) - v(outn)) * 1e3
echo "full_mv = $&full_mv"
tf v(outp, outn) Vsupply
let rejection_dc_db = -20 * log10(abs(transfer_function))
echo "rejection_dc_db = $&rejection_dc_db"

* AC at 1 kHz, and at 1 Hz as a check on the DC figure
ac dec 1 1 1k
let gain = abs(v(outp) - v(outn))
let rejection_1hz_db = -20 * log10(gain[0])
let rejection_1khz_db = -20 * log10(gain[3])
echo "rejection_1hz_db = $&rejection_1hz_db"
echo "rejection_1khz_db = $&rejection_1khz_db"
.endc
.end
