* catchzero search: sources, bridge with its offset, AB-1's ADC and clock, and the search's gates in Icarus
* The deck sets offset (V) and stop (s) before it includes this file.

* supplies, and the reference through its 1 kOhm output
Vbridge vbridge 0 {vdd}
Vsupply vsupply 0 {vdd}
Vidd vsupply vdd_dac 0
Vref vref_source 0 {vref}
Rvref vref_source vref 1k

* bridge with its offset in the lower arm on the outp side, and the PGA input load
.param ratio = {offset / vdd}
.csparam offset_v = {offset}
Rbridge_pt vbridge outp 5k
Rbridge_pb outp 0 {5k * (0.5 + ratio) / (0.5 - ratio)}
Rbridge_nt vbridge outn 5k
Rbridge_nb outn 0 5k
Cpga_p outp 0 5p
Cpga_n outn 0 5p

* AB-1's PGA (gain 40) and 12-bit ADC over 0 to 1.2 V, as counts at the bridge
* (7.324 uV a count, mid-scale 2048). The bits are 0.1 uV high: a bit that
* flips between Newton iterations then stays within vntol and does not hold
* the solution back, since no device of the DAC sees these nodes.
.func count() {max(0, min(4095, floor(2048 + (v(outp) - v(outn)) / 7.32421875u + 0.5)))}
Bs0 s0_a 0 V = 0.1u * (floor(count() / 1) - 2 * floor(count() / 2))
Bs1 s1_a 0 V = 0.1u * (floor(count() / 2) - 2 * floor(count() / 4))
Bs2 s2_a 0 V = 0.1u * (floor(count() / 4) - 2 * floor(count() / 8))
Bs3 s3_a 0 V = 0.1u * (floor(count() / 8) - 2 * floor(count() / 16))
Bs4 s4_a 0 V = 0.1u * (floor(count() / 16) - 2 * floor(count() / 32))
Bs5 s5_a 0 V = 0.1u * (floor(count() / 32) - 2 * floor(count() / 64))
Bs6 s6_a 0 V = 0.1u * (floor(count() / 64) - 2 * floor(count() / 128))
Bs7 s7_a 0 V = 0.1u * (floor(count() / 128) - 2 * floor(count() / 256))
Bs8 s8_a 0 V = 0.1u * (floor(count() / 256) - 2 * floor(count() / 512))
Bs9 s9_a 0 V = 0.1u * (floor(count() / 512) - 2 * floor(count() / 1024))
Bs10 s10_a 0 V = 0.1u * (floor(count() / 1024) - 2 * floor(count() / 2048))
Bs11 s11_a 0 V = 0.1u * (floor(count() / 2048) - 2 * floor(count() / 4096))
.model adc_bit adc_bridge in_low=0.04u in_high=0.06u
Asample [s11_a s10_a s9_a s8_a s7_a s6_a s5_a s4_a s3_a s2_a s1_a s0_a]
+ [s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] adc_bit

* The search's routed gates and AB-1's clock, reset, start and ADC strobe run
* in Icarus, compiled by make. The clock stays digital, since its edges would
* otherwise be breakpoints of the analog time step.
.model search_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/search/search_bench.vvp"]
Asearch [s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0]
+ [c7 c6 c5 c4 c3 c2 c1 c0 range_d done_d] search_gates

* The search's outputs change only on rising clock edges (0.5 us + n us).
* The corners of this triangle are breakpoints that end an analog step on
* every such edge.
* Otherwise a step could pass an edge, have Icarus run on to it, and then be
* cut short, and d_cosim cannot run Icarus back ("time reversal").
Vedges edges 0 PULSE(0 1 0.5u 1u 1u 0 2u)
Redges edges 0 1meg

* AB-1's output drivers, 2 ns edges through 1 kOhm into the DAC's pins
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
Adrive [c7 c6 c5 c4 c3 c2 c1 c0 range_d done_d]
+ [bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 range_drive done] logic_out
Rcode0 bit0 code0 1k
Rcode1 bit1 code1 1k
Rcode2 bit2 code2 1k
Rcode3 bit3 code3 1k
Rcode4 bit4 code4 1k
Rcode5 bit5 code5 1k
Rcode6 bit6 code6 1k
Rcode7 bit7 code7 1k
Rrange range_drive range 1k

xdut vdd_dac 0 vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn catchzero

* KLU solver
.options klu
.control
save outp outn vdd_dac done range code0 code1 code2 code3 code4 code5 code6 code7
tran 0.1u $&stop 0 1u

* done, counted in clock cycles from the start edge at 3.5 us
let half = v(vdd_dac)[0] / 2
meas tran t_done when v(done)=$&half rise=1
let cycles = (t_done - 3.5u) / 1u
let done_us = (t_done - 3.5u) * 1e6
let from = t_done + 3u
let to = t_done + 5u
let vdiff = v(outp) - v(outn)
meas tran residual avg vdiff from=$&from to=$&to

* code, range, done and bridge voltage over the search, for the datasheet
let code_wave = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half)
let code_wave = code_wave + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half)
let code_wave = code_wave + 64 * (v(code6) gt half) + 128 * (v(code7) gt half)
let range_wave = v(range) gt half
let done_wave = v(done) gt half
set wr_singlescale
set wr_vecnames
wrdata search_wave.dat vdiff code_wave range_wave done_wave

* held code and range, read back from the pins
let last = length(time) - 1
let code = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half)
let code = code + 8 * (v(code3)[last] gt half) + 16 * (v(code4)[last] gt half) + 32 * (v(code5)[last] gt half)
let code = code + 64 * (v(code6)[last] gt half) + 128 * (v(code7)[last] gt half)
let range_fine = v(range)[last] gt half

* The step is taken from the held code's own voltage, V(code) / (code - 127.5),
* which the INL moves by well under 1% this far from mid-scale.
let step = (residual - offset_v) / (code - 127.5)
let residual_lsb = abs(residual) / step
let residual_uv = residual * 1e6
let step_uv = step * 1e6
echo "cycles = $&cycles"
echo "done_us = $&done_us"
echo "code = $&code"
echo "range = $&range_fine"
echo "residual_uv = $&residual_uv"
echo "step_uv = $&step_uv"
echo "residual_lsb = $&residual_lsb"
.endc
