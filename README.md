# catchzero

catchzero is an 8-bit differential current-steering DAC that cancels the offset
of a resistive pressure bridge ahead of the gain-40 PGA of the AB-1 sensor chip.
It steers a segmented array of pfet current cells into the two bridge output
nodes and corrects up to ±12.75 mV (coarse range, 100 uV a step) or ±3.19 mV
(fine range, 25 uV a step) of bridge offset, as the specification names them. It is designed at transistor level
on SKY130 for 1.62 V to 1.98 V and -40 C to 85 C.

```
 vref ─┬─ 11:1 divider ── vset 0.1 V ──► cz_ota ──► follower ──► t4─R─t3─R─t2─R─t1─R─vss
       └─ bias resistor ─► nbias            ▲            │        (cz_vi)
                                 vsense ────┘            │ in
                     (sense_f taps t4, sense_c taps t1)  ▼
                         cz_mirror: 128 units, active input ─► pbias, pcas
                                                             │
 code[7:0], range ─► cz_decoder ─► gp, gn[18:0]     cz_array: 15 x 16, 8, 4, 2, 1 units
                                        │                    │ c[18:0]
                                        └──────────► cz_steer: 19 lvt pairs ─► outp, outn ─► bridge
```

One force, one resistor string and a Kelvin sense set the reference current of
both ranges. The range bit only moves the sense tap (one segment in coarse, all
four in fine), and the sense switches carry no current, so the OTA offset
cancels in the coarse-to-fine ratio, which then rests on resistor matching.

## Drawn blocks

Every leaf is drawn by a short Magic Tcl script in `layout/`, and every bench
of the whole DAC simulates the analog leaves extracted (capacitance only).
Each has its own sign-off configuration with DRC, LVS and one row on the
block alone.

| Block | Script | Layout | Own row |
|---|---|---|---|
| cz_array, current-cell field | `layout/cz_array.tcl`, `layout/cz_array.placement` | 255 cell units, 128 reference units and one spare in a point-symmetric core of 16 by 24 units, each a series stack of two pfet_01v8 (W 1.25 um, L 16 um each, inner node strapped inside the unit), ringed by dummy stacks, cascodes at the right edge; 99.75 um by 619.04 um, 61,749 um^2 | `array_dnl` (`signoff/cz_array.toml`) |
| cz_vi, V-to-I converter | `layout/cz_vi.tcl`, `layout/cz_vi.placement` | the string's segment halves in the middle as ABCD DCBA between the divider's halves, a dummy stripe at each end, Kelvin sense wires, follower and switches above, bias resistor apart | `vi_ratio` (`signoff/cz_vi.toml`) |
| cz_steer, steering switches | `layout/cz_steer.tcl` | 19 lvt pairs in one row in cell order between dummy pairs, outp and outn rails along the row, gate lines to the decoder's side | `steer_charge_fc` (`signoff/cz_steer.toml`) |
| cz_ota, loop amplifier | `layout/cz_ota.tcl`, `layout/cz_ota.placement` | input pair as a common-centroid quad (ABBA over BAAB) with dummies, load pair interdigitated, Miller capacitor as one 2 by 2 MIM block with the nulling resistor beside it | `ota_offset_mv` (`signoff/cz_ota.toml`) |
| cz_mirror, gate-line follower and cascode bias | `layout/cz_mirror.tcl` | nine MIM plates as one 3 by 3 block, the compensation and cascode resistors beside it, the two sinks in one row between dummies, the follower at the mirror input | `mirror_pm_deg` (`signoff/cz_mirror.toml`) |
| catchzero, the whole macro | `layout/catchzero.tcl` | the five leaves and the decoder as routed by the flow, joined by straight wires on metal2 to metal4 inside a vdd and a vss ring, with its LEF (`build/layout/catchzero.lef`) | `macro_correction` (`signoff/catchzero_macro.toml`) |

The areas are in the results below. The design notes on each layout
(`doc/layout.rst`, `doc/cz_vi.rst`, `doc/cz_steer.rst`, `doc/cz_ota.rst`)
explain the placement and the wiring, and a pytest checks the centroids of
every matched group on the field's, the string's and the OTA's placement
tables.

![catchzero macro layout](doc/catchzero_layout.png)

![cz_array layout](doc/cz_array_layout.png)

![cz_vi layout](doc/cz_vi_layout.png)

![cz_steer layout](doc/cz_steer_layout.png)

![cz_ota layout](doc/cz_ota_layout.png)

![cz_mirror layout](doc/cz_mirror_layout.png)

## Results

The table below is the last sign-off run of every configuration: the whole
DAC (`signoff/catchzero.toml`) and each drawn block alone. Rows with samples
ran 20 fixed-seed mismatch samples at tt, and their nominal twins
(`*_corners`) ran at the five corners. The `transfer` bench applies the 20
codes that switch one cell each (0, 1, 2, 4, 8 and the multiples of 16),
holds each for 4 us, and forms every other code from them, since every cell
is always on and only changes sides. Its runs without mismatch also apply
codes 15, 85, 127, 170 and 255 directly, and `superposition_check` holds
their difference from the formed values.
The `model_*` rows judge the Verilog-A model, characterised at each corner,
and `model_agreement` compares it with its own transistor run, formed from
the basis codes as the `transfer` bench forms its transfer. The
`decoder_*` rows come from the decoder's testbench, reset test and OpenROAD
flow. The datasheet (`doc/datasheet.md`) gives the same run as minimum, typical
and maximum figures, and `doc/yield.rst` gives the model's offset-correction
yield.

<!-- generated: results begin -->
Written by `make results` (scripts/results.py) from the run of `.ci/run` at commit 45bedd2cc0dd, signoff 1.6c. `.ci/run` took 95.1 minutes and used 188.0 core-minutes on 2 cores on a clean clone.

| Configuration | Row | Verdict | Worst, limit and where |
|---|---|---|---|
| catchzero | correction_typical | pass | 12.4551 mV (at least 12.2, at most 13.3) at tt |
| catchzero | correction | pass | 10.512 mV (at least 10) at ff_hot; 5 values from 10.512 to 15.141 |
| catchzero | no_missing_codes | pass | 0 codes (at most 0) at tt sample 1; 20 values from 0 to 0 |
| catchzero | dnl_coarse | pass | 0.199522 LSB (at most 0.5) at tt sample 13; 20 values from 0.063573 to 0.19952 |
| catchzero | dnl_fine | pass | 0.241393 LSB (at most 0.5) at tt sample 13; 20 values from 0.089261 to 0.24139 |
| catchzero | inl_coarse | pass | 0.241632 LSB (at most 1) at tt sample 15; 20 values from 0.091983 to 0.24163 |
| catchzero | inl_fine | pass | 0.302563 LSB (at most 1) at tt sample 15; 20 values from 0.10254 to 0.30256 |
| catchzero | full_scale_positive | pass | 12.3056 mV (at least 10, at most 16) at tt sample 16; 20 values from 12.306 to 12.52 |
| catchzero | full_scale_negative | pass | -12.3055 mV (at least -16, at most -10) at tt sample 16; 20 values from -12.52 to -12.306 |
| catchzero | range_ratio | pass | 3.98983 (at least 3.96, at most 4.04) at tt sample 19; 20 values from 3.9898 to 4.0081 |
| catchzero | settling | pass | 0.144942 us (at most 5) at tt sample 5; 20 values from 0.086358 to 0.14494 |
| catchzero | noise | pass | 0.737245 uV rms (at most 1) at ss_hot; 5 values from 0.69983 to 0.73725 |
| catchzero | supply_current | pass | 28.1187 uA (at most 40) at tt |
| catchzero | loop_stability | pass | 70.6068 deg (at least 60) at ff_cold; 5 values from 70.607 to 88.243 |
| catchzero | mirror_stability | pass | 63.2733 deg (at least 60) at ss_cold; 5 values from 63.273 to 74.55 |
| catchzero | startup | pass | 30.4199 us (at most 100) at ff_hot; 5 values from 24.792 to 30.42 |
| catchzero | model_agreement | pass | 0.0313199 LSB (at most 0.25) at ss_hot; 5 values from 0.006878 to 0.03132 |
| catchzero | decoder_bench | pass | 0 (at most 0) at tt |
| catchzero | decoder_reset | pass | 0 (at most 0) at tt |
| catchzero | decoder_routing | pass | 0 (at most 0) at tt |
| catchzero | decoder_setup | pass | 57.5764 ns (at least 0) at tt |
| catchzero | decoder_hold | pass | 0.0997 ns (at least 0) at tt |
| catchzero | no_missing_codes_corners | pass | 0 codes (at most 0) at tt; 5 values from 0 to 0 |
| catchzero | dnl_coarse_corners | pass | 0.0230785 LSB (at most 0.5) at ss_cold; 5 values from 0.0099178 to 0.023078 |
| catchzero | dnl_fine_corners | pass | 0.0101713 LSB (at most 0.5) at ff_hot; 5 values from 0.0071346 to 0.010171 |
| catchzero | inl_coarse_corners | pass | 0.0222013 LSB (at most 1) at ss_cold; 5 values from 0.0093485 to 0.022201 |
| catchzero | inl_fine_corners | pass | 0.00903992 LSB (at most 1) at ff_hot; 5 values from 0.0060931 to 0.0090399 |
| catchzero | full_scale_positive_corners | pass | 10.512 mV (at least 10, at most 16) at ff_hot; 5 values from 10.512 to 15.141 |
| catchzero | full_scale_negative_corners | pass | -10.512 mV (at least -16, at most -10) at ff_hot; 5 values from -15.141 to -10.512 |
| catchzero | range_ratio_corners | pass | 3.99912 (at least 3.96, at most 4.04) at ff_hot; 5 values from 3.9991 to 3.9996 |
| catchzero | settling_corners | pass | 0.149904 us (at most 5) at ff_hot; 5 values from 0.10172 to 0.1499 |
| catchzero | superposition_check | pass | 0.00489509 LSB (at most 0.02) at ff_hot; 5 values from 0.00039111 to 0.0048951 |
| catchzero | superposition_error | pass | 0.0363978 LSB (at most 0.1) at ss_hot; 5 values from 0.0066224 to 0.036398 |
| catchzero | noise_hot_end | pass | 0.838599 uV rms (at most 1) at ss_cold temp=85; 3 values from 0.76663 to 0.8386 |
| catchzero | noise_cold_end | pass | 0.657621 uV rms (at most 1) at tt temp=-40; 3 values from 0.61793 to 0.65762 |
| catchzero | poly_noise | pass | 0.999999 (at least 0.9, at most 1.1) at tt |
| catchzero | range_change | pass | 2.51658 mV (at most 3.5) at ss_cold; 5 values from 0.9082 to 2.5166 |
| catchzero | range_change_settling | pass | 19.3567 us (at most 20) at ff_hot; 5 values from 8.8506 to 19.357 |
| catchzero | model_dnl_coarse | pass | 0.0263924 LSB (at most 0.5) at ss_cold; 5 values from 0.014064 to 0.026392 |
| catchzero | model_dnl_fine | pass | 0.00964842 LSB (at most 0.5) at ff_hot; 5 values from 0.0082507 to 0.0096484 |
| catchzero | model_inl_coarse | pass | 0.0220049 LSB (at most 1) at ss_cold; 5 values from 0.0092892 to 0.022005 |
| catchzero | model_inl_fine | pass | 0.00708944 LSB (at most 1) at ff_hot; 5 values from 0.0055566 to 0.0070894 |
| catchzero | model_range_ratio | pass | 3.99929 (at least 3.96, at most 4.04) at ff_hot; 5 values from 3.9993 to 3.9997 |
| catchzero | major_carry_glitch | pass | 45.1372 pV s (at most 60) at ff_hot; 5 values from 6.8143 to 45.137 |
| catchzero | startup_fast_ramp | pass | 34.4195 us (at most 50) at ff_hot; 5 values from 25.226 to 34.419 |
| catchzero | startup_slow_ramp | pass | 6.859 us (at most 10) at ff_hot; 5 values from 1.549 to 6.859 |
| catchzero | vref_tracking | pass | 256.693 ppm (at most 1000) at ss_hot; 5 values from 94.772 to 256.69 |
| catchzero | vref_load | pass | 4.68805 uA (at most 6) at ss_cold; 5 values from 3.3935 to 4.688 |
| catchzero | superposition_check_tt | pass | 0.0010354 LSB (at most 0.02) at tt |
| catchzero | model_dnl_coarse_tt | pass | 0.0175085 LSB (at most 0.5) at tt |
| catchzero | loop_stability_tt | pass | 82.0622 deg (at least 60) at tt |
| catchzero | search_bench | pass | 0 (at most 0) at tt |
| catchzero | search_reset | pass | 0 (at most 0) at tt |
| catchzero | search_routing | pass | 0 (at most 0) at tt |
| catchzero | search_setup | pass | 787.8742 ns (at least 0) at tt |
| catchzero | search_hold | pass | 0.2539 ns (at least 0) at tt |
| catchzero | search_fine_residual | pass | 0.560428 LSB (at most 1) at ss_hot; 5 values from 0.18603 to 0.56043 |
| catchzero | search_fine_range | pass | 1 (at least 1) at tt; 5 values from 1 to 1 |
| catchzero | search_coarse_residual | pass | 0.553339 LSB (at most 1) at ss_hot; 5 values from 0.028299 to 0.55334 |
| catchzero | supply_rejection | pass | 95.6293 dB (at least 80) at ss_cold; 5 values from 95.629 to 107.5 |
| catchzero | power_down_current | pass | 370.97 nA (at most 1000) at ff_hot; 5 values from 28.864 to 370.97 |
| catchzero | power_down_recovery | pass | 21.3475 us (at most 30) at ff_hot; 5 values from 8.5012 to 21.348 |
| catchzero | search_model_residual | pass | 0.859826 LSB (at most 1) at ss_cold; 5 values from 0.68118 to 0.85983 |
| catchzero | search_model_outside | pass | 0 cases (at most 0) at tt; 5 values from 0 to 0 |
| catchzero | dnl_coarse_stretch | stretch, met on the schematic | 0.199522 LSB (at most 0.25) at tt sample 13; 20 values from 0.063573 to 0.19952 |
| catchzero | dnl_fine_stretch | stretch, met on the schematic | 0.241393 LSB (at most 0.25) at tt sample 13; 20 values from 0.089261 to 0.24139 |
| catchzero | temperature_drift | stretch, measured on the schematic | -487.716 ppm/K (no limit) at tt |
| catchzero_macro | macro_correction | pass | 10.512 mV (at least 10, at most 16) at ff_hot; 5 values from 10.512 to 15.141 |
| cz_array | array_dnl | pass | 0.338501 LSB (at most 0.5) at tt sample 1; 20 values from 0.10548 to 0.3385 |
| cz_array | array_dnl_corners | pass | 0.0233153 LSB (at most 0.5) at ss_cold; 5 values from 0.0093794 to 0.023315 |
| cz_mirror | mirror_pm_deg | pass | 63.3489 deg (at least 60) at ss_cold; 5 values from 63.349 to 74.601 |
| cz_ota | ota_offset_mv | pass | 0.788041 mV (at most 1.5) at tt sample 13; 20 values from 0.0043262 to 0.78804 |
| cz_ota | ota_offset_mv_corners | pass | 0.0148898 mV (at most 1.5) at ff_hot; 5 values from 0.0062609 to 0.01489 |
| cz_steer | steer_charge_fc | pass | 6.57286 fC (at most 7.25) at ff_hot; 5 values from 0.91274 to 6.5729 |
| cz_vi | vi_ratio | pass | 3.98868 (at least 3.98, at most 4.02) at tt sample 6; 20 values from 3.9887 to 4.0066 |
| cz_vi | vi_ratio_corners | pass | 3.99897 (at least 3.98, at most 4.02) at ff_hot; 5 values from 3.999 to 3.9993 |

| Configuration | Check | Verdict | Items |
|---|---|---|---|
| catchzero | lock | pass | files: pass; limits: pass |
| catchzero | logic | n/a |  |
| catchzero | liberty | n/a |  |
| catchzero | arcs | n/a |  |
| catchzero | reference | n/a |  |
| catchzero | rebuilt | pass | xschem/cz_mirror.sch: pass; xschem/cz_mirror.sym: pass; xschem/cz_array.sch: pass; xschem/cz_array.sym: pass; xschem/cz_steer.sch: pass; xschem/cz_steer.sym: pass |
| catchzero | goals | n/a |  |
| catchzero | faults | pass | swapped_sense_taps: pass; swapped_ota_inputs: pass; thermometer_gate_takes_lower_bit: pass; thermometer_off_by_one: pass; binary_cell_unit_short: pass; search_truncates: pass |
| catchzero_macro | lock | pass | files: pass |
| catchzero_macro | drc | pass | catchzero: pass |
| catchzero_macro | lvs | pass | catchzero: pass |
| catchzero_macro | pex | pass | catchzero: pass |
| catchzero_macro | lef | pass | catchzero/cover: pass; catchzero/pins: pass; catchzero/size: pass |
| catchzero_macro | rebuilt | n/a |  |
| catchzero_macro | goals | n/a |  |
| catchzero_macro | faults | pass | macro_cells_joined: pass |
| cz_array | lock | pass | files: pass; limits: pass |
| cz_array | drc | pass | cz_array: pass |
| cz_array | lvs | pass | cz_array: pass |
| cz_array | pex | pass | cz_array: pass |
| cz_array | lef | n/a |  |
| cz_array | rebuilt | n/a |  |
| cz_array | goals | n/a |  |
| cz_array | faults | pass | unit_on_neighbour_track: pass |
| cz_mirror | lock | pass | files: pass |
| cz_mirror | drc | pass | cz_array: pass; cz_mirror: pass; cz_vi: pass |
| cz_mirror | lvs | pass | cz_array: pass; cz_mirror: pass; cz_vi: pass |
| cz_mirror | pex | pass | cz_array: pass; cz_mirror: pass; cz_vi: pass |
| cz_mirror | lef | n/a |  |
| cz_mirror | rebuilt | n/a |  |
| cz_mirror | goals | n/a |  |
| cz_mirror | faults | n/a |  |
| cz_ota | lock | pass | files: pass |
| cz_ota | drc | pass | cz_ota: pass |
| cz_ota | lvs | pass | cz_ota: pass |
| cz_ota | pex | pass | cz_ota: pass |
| cz_ota | lef | n/a |  |
| cz_ota | rebuilt | n/a |  |
| cz_ota | goals | n/a |  |
| cz_ota | faults | n/a |  |
| cz_steer | lock | pass | files: pass |
| cz_steer | drc | pass | cz_steer: pass |
| cz_steer | lvs | pass | cz_steer: pass |
| cz_steer | pex | pass | cz_steer: pass |
| cz_steer | lef | n/a |  |
| cz_steer | rebuilt | n/a |  |
| cz_steer | goals | n/a |  |
| cz_steer | faults | n/a |  |
| cz_vi | lock | pass | files: pass |
| cz_vi | drc | pass | cz_mirror: pass; cz_vi: pass |
| cz_vi | lvs | pass | cz_mirror: pass; cz_vi: pass |
| cz_vi | pex | pass | cz_mirror: pass; cz_vi: pass |
| cz_vi | lef | n/a |  |
| cz_vi | rebuilt | n/a |  |
| cz_vi | goals | n/a |  |
| cz_vi | faults | n/a |  |

| Configuration | Figure | Value |
|---|---|---|
| catchzero_macro | catchzero.area_um2 | 267425 |
| catchzero_macro | catchzero.wiring_fF | 19044.9 |
| cz_array | cz_array.area_um2 | 61749.2 |
| cz_array | cz_array.wiring_fF | 14436.3 |
| cz_mirror | cz_vi.area_um2 | 10236.1 |
| cz_mirror | cz_mirror.area_um2 | 12001.6 |
| cz_mirror | cz_array.area_um2 | 61749.2 |
| cz_mirror | cz_vi.wiring_fF | 202.446 |
| cz_mirror | cz_mirror.wiring_fF | 957.309 |
| cz_mirror | cz_array.wiring_fF | 14436.3 |
| cz_ota | cz_ota.area_um2 | 27315.3 |
| cz_ota | cz_ota.wiring_fF | 2126.68 |
| cz_steer | cz_steer.area_um2 | 515.04 |
| cz_steer | cz_steer.wiring_fF | 119.82 |
| cz_vi | cz_vi.area_um2 | 10236.1 |
| cz_vi | cz_mirror.area_um2 | 12001.6 |
| cz_vi | cz_vi.wiring_fF | 202.446 |
| cz_vi | cz_mirror.wiring_fF | 957.309 |
<!-- generated: results end -->

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 1.2 V reference, DC load at most 6 uA |
| code[7:0] | input, CMOS | offset binary, code 0 steers every cell to `outn` |
| range | input, CMOS | 0 selects coarse (±12.75 mV), 1 selects fine (±3.19 mV) |
| outp, outn | output, current | to the bridge output nodes, about vdd/2 |

The differential bridge voltage is V(code) = (2 code - 255) I_u 2.5 kOhm. The
unit current I_u is 19.6 nA (coarse) or 4.9 nA (fine) at tt, so a coarse step
is 98 uV and full scale is ±12.50 mV rather than ±12.75 mV. We centred it there
on purpose, because the resistor and process corners move full scale by about
the same fraction up and down, and 12.50 mV leaves both ends of the 10 mV to
16 mV window about 5% of margin at the worst corners. Full scale follows vref.
The benches feed vref through 1 kOhm, which stands for the reference's output,
and the DAC's load of about 3.6 uA drops some 0.3% there, which the
results include.

## Offset search

AB-1 finds the code at start-up with `cz_search` (`rtl/cz_search.sv`), logic
on AB-1's 1 MHz clock that reads the ADC's reading of the PGA output. It
searches the coarse range one bit a trial, rounding rather than truncating,
compares its result with the code above, and goes on into the fine range when
the offset lies within the fine range's reach. It waits the 5 us settling
limit after each code and the 20 us range-change limit after a range change,
so a coarse search takes about 54 cycles and one that ends in fine about 124.
`doc/search.rst` describes it, and its rows run on its RTL and gates in Icarus,
through the OpenROAD flow, on the model over mismatch draws and on the whole
DAC on transistors.

## Sources

| Path | Contents |
|---|---|
| `catchzero.spice` | top level, hand-written SPICE |
| `xschem/` | leaf cells, with cz_ota and cz_vi kept as schematics and cz_mirror, cz_array and cz_steer typed out by `scripts/gen_array.py` |
| `scripts/route_caps.py` | route capacitance of the extracted macro against the top level's estimates, for the datasheet |
| `rtl/cz_decoder.sv` | decoder, synthesised, placed and routed on sky130_fd_sc_hd by the OpenROAD flow (`flow/`) |
| `rtl/cz_search.sv` | the offset search that AB-1 runs at start-up, placed and routed by the same flow (`doc/search.rst`) |
| `netlist/` | the decoder's routed gates as Verilog and as a SPICE subcircuit of the kit's cells, which the benches simulate, and the search's routed gates as Verilog (`netlist/cz_search.v`), all generated and committed |
| `scripts/decoder_spice.py`, `scripts/search_netlist.py` | write `netlist/` from the flow's routed netlists (`make decoder-netlist`, `make search-netlist`) |
| `logic/` | the self-checking testbenches and reset tests of the decoder and the offset search in Icarus, on the RTL and the gates (`logic` and `search_logic` benches) |
| `flow/` | the decoder and the offset search through the stock OpenROAD flow on sky130hd, with their SDC and slack measurement (`flow` and `search_flow` benches) |
| `benches/search_bench.v` | AB-1's clock, reset, start and ADC strobe around the search's gates, run in Icarus inside ngspice (d_cosim) by the `search_fine` and `search_coarse` benches |
| `scripts/probe_loops.py` | the top level with both loops opened, for the `loop` bench |
| `layout/` | the Magic scripts of the drawn blocks and their placement tables (`make layout`) |
| `crossings/`, `scripts/crossings.py` | the crossing corners and the script that runs them (`make crossings`) |
| `scripts/results.py`, `doc/findings.toml` | the results tables below and in the design review (`make results`) |
| `model/catchzero.va` | Verilog-A model of the whole DAC, compiled by OpenVAF (`make model`) |
| `model/bench.py` | the model's characteriser from block simulations, and the `model` bench, which also runs the search's RTL on the model's transfer (`model/search_check.py`, `model/search_check.sv`) |
| `scripts/yield.py`, `model/mismatch.py` | offset-correction yield over 10,000 model draws a corner (`make yield`), written to `doc/yield.*`, with each corner's spreads and worst-DNL draw in `doc/yield_draws.csv`, which the `model` bench reads |
| `scripts/datasheet.py`, `scripts/datasheet_template.md`, `scripts/plots.py` | the datasheet and its plots from the last sign-off run (`make datasheet`) |
| `benches/` | ngspice testbenches, one a figure group |
| `measure/transfer.py` | every code formed from the basis codes, and DNL, INL, full scale and range ratio from them |
| `measure/array.py` | DNL of the current-cell field alone, from its cell currents (`array` bench) |
| `measure/drift.py` | unit currents of both ranges and the correction at code 255 from -40 C to 85 C, and their coefficient (`temperature` bench) |
| `measure/wrdata.py` | the shared reader of ngspice's wrdata files, and end-point DNL and INL |
| `signoff/` | sign-off configurations (`catchzero.toml`, `catchzero_macro.toml` for the assembled macro, and `cz_array.toml`, `cz_vi.toml`, `cz_steer.toml`, `cz_ota.toml` and `cz_mirror.toml` for the drawn blocks alone), the locked limits and the pending list |
| `scripts/run_times.py` | core-minutes of each bench and fault of a sign-off run, from its run folders |
| `doc/` | datasheet, design review, design notes, the decoder, the offset search, the model, the yield, the crossings and the drawn blocks' layouts |

## Running it

The project needs the `signoff` command, installed on the design machine with
xschem, Yosys, ngspice, Magic, netgen, OpenVAF, Icarus Verilog, OpenROAD and
the SKY130 PDK under `$PDK_ROOT`, and Python with NumPy and matplotlib.
The `flow` and `search_flow` benches and `make decoder-netlist` and
`make search-netlist` run the OpenROAD flow, so `$FLOW_HOME` must point at the
flow's `flow` folder. The search benches load the search's gates into ngspice
through d_cosim, which needs ngspice's Icarus Verilog library (`ivlng`). `signoff run`
judges every row of the specification at its corners and mismatch samples,
and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the pending list (`signoff/pending`).

On a fresh machine, the main job (the whole circuit in transient at tt, printing
its figures) and the tests are:

    make main
    make test

`make layout` draws the five leaves and assembles the macro with its LEF,
running the decoder's flow first if it has not run. `signoff run
signoff/cz_array.toml` (or another block's configuration) checks one of them
on its own, and `signoff run signoff/catchzero_macro.toml` the whole macro.

The yield and the datasheet read the last sign-off run in `build/signoff`,
so they come after it:

    make yield
    make datasheet

`make yield` also writes `doc/yield_draws.csv`, the spreads and worst-DNL
draw that the `model` bench's search check reads, so it must be run again
and committed whenever the field's mismatch changes.

Each of them, like `make results` and `make crossings`, names the run by its
commit and command alone, and stops with a message if tracked files other
than its own outputs have uncommitted changes. Commit the yield files before
`make datasheet`, which reads them.

`.ci/run` builds everything from source, runs `signoff run` whole on every
configuration and the tests, and prints `signoff/pending`. The whole DAC
gets every core, and the drawn blocks' configurations run one after another
beside it. Its last line gives the processor time of the whole run in
core-minutes and its wall time, and the results above give both for the
run that made them. A run must stay within 120 core-minutes, so that it ends
within two hours on two cores, and `scripts/run_times.py` shows where the
minutes of a sign-off run went.
