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
Written by `make results` (scripts/results.py) from the run of `.ci/run` at commit 024aa96c3264, signoff 1.6c. `.ci/run` took 61.5 minutes and used 116.4 core-minutes on 2 cores on a clean clone.

| Configuration | Row | Verdict | Worst, limit and where |
|---|---|---|---|
| catchzero | correction_typical | pass | 12.4553 mV (at least 12.2, at most 13.3) at tt |
| catchzero | correction | pass | 10.5122 mV (at least 10) at ff_hot; 5 values from 10.512 to 15.141 |
| catchzero | no_missing_codes | pass | 0 codes (at most 0) at tt sample 1; 20 values from 0 to 0 |
| catchzero | dnl_coarse | pass | 0.182447 LSB (at most 0.5) at tt sample 4; 20 values from 0.078372 to 0.18245 |
| catchzero | dnl_fine | pass | 0.215971 LSB (at most 0.5) at tt sample 4; 20 values from 0.096576 to 0.21597 |
| catchzero | inl_coarse | pass | 0.299286 LSB (at most 1) at tt sample 6; 20 values from 0.10291 to 0.29929 |
| catchzero | inl_fine | pass | 0.361332 LSB (at most 1) at tt sample 19; 20 values from 0.13069 to 0.36133 |
| catchzero | full_scale_positive | pass | 12.3569 mV (at least 10, at most 16) at tt sample 20; 20 values from 12.357 to 12.598 |
| catchzero | full_scale_negative | pass | -12.3569 mV (at least -16, at most -10) at tt sample 20; 20 values from -12.598 to -12.357 |
| catchzero | range_ratio | pass | 3.98682 (at least 3.96, at most 4.04) at tt sample 6; 20 values from 3.9868 to 4.0078 |
| catchzero | settling | pass | 0.13464 us (at most 5) at tt sample 20; 20 values from 0.10303 to 0.13464 |
| catchzero | noise | pass | 0.734004 uV rms (at most 1) at ss_hot; 5 values from 0.69798 to 0.734 |
| catchzero | supply_current | pass | 28.0938 uA (at most 40) at tt |
| catchzero | loop_stability | pass | 74.8858 deg (at least 60) at ff_cold; 5 values from 74.886 to 91.216 |
| catchzero | mirror_stability | pass | 60.9975 deg (at least 60) at ss_cold; 5 values from 60.998 to 73.007 |
| catchzero | startup | pass | 26.8103 us (at most 100) at ss_hot; 5 values from 23.858 to 26.81 |
| catchzero | model_agreement | pass | 0.00989989 LSB (at most 0.25) at ss_hot; 5 values from 0.0045789 to 0.0098999 |
| catchzero | decoder_bench | pass | 0 (at most 0) at tt |
| catchzero | decoder_reset | pass | 0 (at most 0) at tt |
| catchzero | decoder_routing | pass | 0 (at most 0) at tt |
| catchzero | decoder_setup | pass | 57.0225 ns (at least 0) at tt |
| catchzero | decoder_hold | pass | 0.4083 ns (at least 0) at tt |
| catchzero | no_missing_codes_corners | pass | 0 codes (at most 0) at tt; 5 values from 0 to 0 |
| catchzero | dnl_coarse_corners | pass | 0.0250345 LSB (at most 0.5) at ss_cold; 5 values from 0.010016 to 0.025035 |
| catchzero | dnl_fine_corners | pass | 0.00851696 LSB (at most 0.5) at ff_cold; 5 values from 0.0063391 to 0.008517 |
| catchzero | inl_coarse_corners | pass | 0.0240814 LSB (at most 1) at ss_cold; 5 values from 0.0096237 to 0.024081 |
| catchzero | inl_fine_corners | pass | 0.00762542 LSB (at most 1) at ff_cold; 5 values from 0.005116 to 0.0076254 |
| catchzero | full_scale_positive_corners | pass | 10.5121 mV (at least 10, at most 16) at ff_hot; 5 values from 10.512 to 15.141 |
| catchzero | full_scale_negative_corners | pass | -10.5121 mV (at least -16, at most -10) at ff_hot; 5 values from -15.141 to -10.512 |
| catchzero | range_ratio_corners | pass | 3.99919 (at least 3.96, at most 4.04) at ff_hot; 5 values from 3.9992 to 3.9996 |
| catchzero | settling_corners | pass | 0.152383 us (at most 5) at ff_hot; 5 values from 0.12628 to 0.15238 |
| catchzero | superposition_check | pass | 0.00285116 LSB (at most 0.02) at ff_hot; 5 values from 0.00051622 to 0.0028512 |
| catchzero | superposition_error | pass | 0.0267121 LSB (at most 0.1) at ff_hot; 5 values from 0.0059449 to 0.026712 |
| catchzero | noise_temperature_ends | pass | 0.836071 uV rms (at most 1) at ss_cold temp=85; 10 values from 0.61535 to 0.83607 |
| catchzero | range_change | pass | 2.67655 mV (at most 3.5) at ss_cold; 5 values from 0.80561 to 2.6766 |
| catchzero | range_change_settling | pass | 17.5968 us (at most 20) at ff_hot; 5 values from 8.7563 to 17.597 |
| catchzero | model_dnl_coarse | pass | 0.0296447 LSB (at most 0.5) at ss_cold; 5 values from 0.014184 to 0.029645 |
| catchzero | model_dnl_fine | pass | 0.0109122 LSB (at most 0.5) at ss_cold; 5 values from 0.0083103 to 0.010912 |
| catchzero | model_inl_coarse | pass | 0.0238791 LSB (at most 1) at ss_cold; 5 values from 0.0095748 to 0.023879 |
| catchzero | model_inl_fine | pass | 0.00768686 LSB (at most 1) at ss_cold; 5 values from 0.0059286 to 0.0076869 |
| catchzero | model_range_ratio | pass | 3.99933 (at least 3.96, at most 4.04) at ff_hot; 5 values from 3.9993 to 3.9997 |
| catchzero | major_carry_glitch | pass | 51.884 pV s (at most 60) at ff_hot; 5 values from 6.1713 to 51.884 |
| catchzero | startup_fast_ramp | pass | 30.6008 us (at most 50) at ss_hot; 5 values from 23.992 to 30.601 |
| catchzero | startup_slow_ramp | pass | 6.543 us (at most 10) at ss_hot; 5 values from 1.413 to 6.543 |
| catchzero | vref_tracking | pass | 289.194 ppm (at most 1000) at ss_hot; 5 values from 118.47 to 289.19 |
| catchzero | vref_load | pass | 4.68805 uA (at most 6) at ss_cold; 5 values from 3.3935 to 4.688 |
| catchzero | dnl_coarse_stretch | stretch, met on the schematic | 0.182447 LSB (at most 0.25) at tt sample 4; 20 values from 0.078372 to 0.18245 |
| catchzero | dnl_fine_stretch | stretch, met on the schematic | 0.215971 LSB (at most 0.25) at tt sample 4; 20 values from 0.096576 to 0.21597 |
| catchzero | temperature_drift | stretch, measured on the schematic | -487.609 ppm/K (no limit) at tt |
| cz_array | array_dnl | pass | 0.338501 LSB (at most 0.5) at tt sample 1; 20 values from 0.10548 to 0.3385 |
| cz_array | array_dnl_corners | pass | 0.0233153 LSB (at most 0.5) at ss_cold; 5 values from 0.0093794 to 0.023315 |
| cz_steer | steer_charge_fc | pass | 6.57286 fC (at most 7.25) at ff_hot; 5 values from 0.91274 to 6.5729 |
| cz_vi | vi_ratio | pass | 3.98868 (at least 3.98, at most 4.02) at tt sample 6; 20 values from 3.9887 to 4.0066 |
| cz_vi | vi_ratio_corners | pass | 3.99898 (at least 3.98, at most 4.02) at ff_hot; 5 values from 3.999 to 3.9993 |

| Configuration | Check | Verdict | Items |
|---|---|---|---|
| catchzero | lock | pass | files: pass; limits: pass |
| catchzero | logic | n/a |  |
| catchzero | liberty | n/a |  |
| catchzero | arcs | n/a |  |
| catchzero | reference | n/a |  |
| catchzero | rebuilt | pass | xschem/cz_mirror.sch: pass; xschem/cz_mirror.sym: pass; xschem/cz_array.sch: pass; xschem/cz_array.sym: pass; xschem/cz_steer.sch: pass; xschem/cz_steer.sym: pass |
| catchzero | goals | n/a |  |
| catchzero | faults | pass | swapped_sense_taps: pass; swapped_ota_inputs: pass; binary_cell_unit_short: pass; thermometer_off_by_one: pass; thermometer_gate_takes_lower_bit: pass |
| cz_array | lock | pass | files: pass; limits: pass |
| cz_array | drc | pass | cz_array: pass |
| cz_array | lvs | pass | cz_array: pass |
| cz_array | pex | pass | cz_array: pass |
| cz_array | lef | n/a |  |
| cz_array | rebuilt | n/a |  |
| cz_array | goals | n/a |  |
| cz_array | faults | pass | unit_on_neighbour_track: pass |
| cz_steer | lock | pass | files: pass |
| cz_steer | drc | pass | cz_steer: pass |
| cz_steer | lvs | pass | cz_steer: pass |
| cz_steer | pex | pass | cz_steer: pass |
| cz_steer | lef | n/a |  |
| cz_steer | rebuilt | n/a |  |
| cz_steer | goals | n/a |  |
| cz_steer | faults | n/a |  |
| cz_vi | lock | pass | files: pass |
| cz_vi | drc | pass | cz_vi: pass |
| cz_vi | lvs | pass | cz_vi: pass |
| cz_vi | pex | pass | cz_vi: pass |
| cz_vi | lef | n/a |  |
| cz_vi | rebuilt | n/a |  |
| cz_vi | goals | n/a |  |
| cz_vi | faults | n/a |  |

| Configuration | Figure | Value |
|---|---|---|
| cz_array | cz_array.area_um2 | 61749.2 |
| cz_array | cz_array.wiring_fF | 14436.3 |
| cz_steer | cz_steer.area_um2 | 515.04 |
| cz_steer | cz_steer.wiring_fF | 119.82 |
| cz_vi | cz_vi.area_um2 | 10236.1 |
| cz_vi | cz_vi.wiring_fF | 202.446 |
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

## Sources

| Path | Contents |
|---|---|
| `catchzero.spice` | top level, hand-written SPICE |
| `xschem/` | leaf cells, with cz_ota and cz_vi kept as schematics and cz_mirror, cz_array and cz_steer typed out by `scripts/gen_array.py` |
| `scripts/route_caps.py` | route capacitance of the extracted macro against the top level's estimates, for the datasheet |
| `rtl/cz_decoder.sv` | decoder, synthesised, placed and routed on sky130_fd_sc_hd by the OpenROAD flow (`flow/`) |
| `netlist/` | the decoder's routed gates as Verilog and as a SPICE subcircuit of the kit's cells, generated and committed, which the benches simulate |
| `scripts/decoder_spice.py` | writes `netlist/` from the flow's routed netlist (`make decoder-netlist`) |
| `logic/` | the decoder's self-checking testbench and reset test in Icarus, on the RTL and the gates (`logic` bench) |
| `flow/` | the decoder through the stock OpenROAD flow on sky130hd, with its SDC and slack measurement (`flow` bench) |
| `scripts/probe_loops.py` | the top level with both loops opened, for the `loop` bench |
| `layout/` | the Magic scripts of the drawn blocks and their placement tables (`make layout`) |
| `crossings/`, `scripts/crossings.py` | the crossing corners and the script that runs them (`make crossings`) |
| `scripts/results.py`, `doc/findings.toml` | the results tables below and in the design review (`make results`) |
| `model/catchzero.va` | Verilog-A model of the whole DAC, compiled by OpenVAF (`make model`) |
| `model/bench.py` | the model's characteriser from block simulations, and the `model` bench |
| `scripts/yield.py` | offset-correction yield over 10,000 model draws a corner (`make yield`), written to `doc/yield.*` |
| `scripts/datasheet.py`, `scripts/datasheet_template.md`, `scripts/plots.py` | the datasheet and its plots from the last sign-off run (`make datasheet`) |
| `benches/` | ngspice testbenches, one a figure group |
| `measure/transfer.py` | every code formed from the basis codes, and DNL, INL, full scale and range ratio from them |
| `measure/array.py` | DNL of the current-cell field alone, from its cell currents (`array` bench) |
| `measure/drift.py` | unit currents of both ranges and the correction at code 255 from -40 C to 85 C, and their coefficient (`temperature` bench) |
| `measure/wrdata.py` | the shared reader of ngspice's wrdata files, and end-point DNL and INL |
| `signoff/` | sign-off configurations (`catchzero.toml`, `catchzero_macro.toml` for the assembled macro, and `cz_array.toml`, `cz_vi.toml`, `cz_steer.toml`, `cz_ota.toml` and `cz_mirror.toml` for the drawn blocks alone), the locked limits and the pending list |
| `scripts/run_times.py` | core-minutes of each bench and fault of a sign-off run, from its run folders |
| `doc/` | datasheet, design review, design notes, the decoder, the model, the yield, the crossings and the drawn blocks' layouts |

## Running it

The project needs the `signoff` command, installed on the design machine with
xschem, Yosys, ngspice, Magic, netgen, OpenVAF, Icarus Verilog, OpenROAD and
the SKY130 PDK under `$PDK_ROOT`, and Python with NumPy and matplotlib.
The `flow` bench and `make decoder-netlist` run the OpenROAD flow, so
`$FLOW_HOME` must point at the flow's `flow` folder. `signoff run`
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
