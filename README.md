# catchzero

catchzero is an 8-bit differential current-steering DAC that cancels the offset
of a resistive pressure bridge ahead of the gain-40 PGA of the AB-1 sensor chip.
It steers a segmented array of pfet current cells into the two bridge output
nodes and corrects up to ±12.75 mV (coarse range, 100 uV a step) or ±3.19 mV
(fine range, 25 uV a step) of bridge offset. It is designed at transistor level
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

## Results

Every figure below comes from the schematic netlists with estimated wire loads
(no layout is extracted yet). They were taken from one `.ci/run` on a clean
clone of the circuit as committed here, from its sign-off table
(`build/signoff/catchzero/spec/table.md`) and its run logs.
Rows with samples ran 20 fixed-seed mismatch samples at tt, and their nominal
twins (`*_corners`) ran at the five corners. The worst value is given.

| Row | Limit | Value | Corner or samples | Bench |
|---|---|---|---|---|
| correction_typical | 12.2 mV to 13.3 mV | 12.50 mV | tt | `correct` |
| correction | at least 10 mV | 10.71 mV | ss_hot, worst of five corners | `correct` |
| no_missing_codes | 0 codes | 0 | 20 samples and five corners | `transfer` |
| dnl_coarse | at most 0.5 LSB | 0.264 LSB | worst of 20 samples (0.025 LSB at the corners) | `transfer` |
| dnl_fine | at most 0.5 LSB | 0.281 LSB | worst of 20 samples (0.068 LSB at the corners) | `transfer` |
| inl_coarse | at most 1 LSB | 0.351 LSB | worst of 20 samples | `transfer` |
| inl_fine | at most 1 LSB | 0.382 LSB | worst of 20 samples | `transfer` |
| full_scale_positive | 10 mV to 16 mV | 10.71 mV to 14.97 mV | ss_hot to ff_cold (12.38 mV to 12.60 mV over 20 samples) | `transfer` |
| full_scale_negative | -16 mV to -10 mV | -14.97 mV to -10.71 mV | ff_cold to ss_hot | `transfer` |
| range_ratio | 3.96 to 4.04 | 3.990 to 4.003 | 20 samples (3.999 at every corner) | `transfer` |
| settling | at most 5 us | 0.094 us | ff_hot (0.091 us over 20 samples) | `settling` |
| noise | at most 1.0 uV rms | 0.85 uV rms | ff_hot, coarse, an estimate from `.noise` | `noise` |
| supply_current | at most 40 uA | 26.2 uA | tt | `supply` |
| loop_stability | at least 60 degrees | 74.0 degrees | ff_cold, fine range | `loop` |
| startup | at most 100 us | 34.9 us | ss_cold, fine range | `startup` |
| dnl_coarse_stretch, dnl_fine_stretch | at most 0.25 LSB | 0.264 LSB, 0.281 LSB (missed, stretch) | worst of 20 samples | `transfer` |

The Verilog-A model, the decoder's own bench and reset test and its OpenROAD
flow do not exist yet, so `model_agreement` and the five `decoder_*` rows are
not measured. They stand in `signoff/pending` with every other part that is not
built yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 1.2 V reference, DC load at most 6 uA |
| code[7:0] | input, CMOS | offset binary, code 0 steers every cell to `outn` |
| range | input, CMOS | 0 selects coarse (±12.75 mV), 1 selects fine (±3.19 mV) |
| outp, outn | output, current | to the bridge output nodes, about vdd/2 |

The differential bridge voltage is V(code) = (2 code - 255) I_u 2.5 kOhm, with
a unit current I_u of 20.0 nA (coarse) or 5.0 nA (fine).

## Sources

| Path | Contents |
|---|---|
| `catchzero.spice` | top level, hand-written SPICE |
| `xschem/` | leaf cells; cz_mirror, cz_array and cz_steer are typed out by `scripts/gen_array.py`, and cz_ota and cz_vi are kept as schematics |
| `rtl/cz_decoder.sv` | decoder, synthesised to sky130_fd_sc_hd by `scripts/synth_decoder.tcl` |
| `scripts/decoder_spice.py` | turns the gate netlist into a SPICE subcircuit of the kit's cells |
| `benches/` | ngspice testbenches, one a figure group |
| `measure/transfer.py` | DNL, INL, full scale and range ratio from the code sweeps |
| `layout/` | the current-cell field's placement table and the Magic script that draws it |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design review table, design notes and the field's layout (`doc/layout.rst`) |

## Running it

The project needs the `signoff` command, installed on the design machine with
xschem, Yosys, ngspice and the SKY130 PDK under `$PDK_ROOT`. `signoff run`
judges every row of the specification at its corners and mismatch samples,
and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the pending list (`signoff/pending`).

On a fresh machine, the main job (the whole circuit in transient at tt, printing
its figures) and the tests are:

    make main
    make test

`make layout` draws the current-cell field, and `signoff run
signoff/cz_array.toml` checks it on its own.

`.ci/run` builds everything from source, runs `signoff run
signoff/catchzero.toml` whole and the tests, and prints `signoff/pending`.
It took 29 minutes on 8 cores, most of it in the 25 code sweeps of the
transfer bench.
