# catchzero datasheet

Written by `make datasheet` (scripts/datasheet.py and scripts/plots.py) from the sign-off run of `.ci/run` at commit 45bedd2cc0dd, signoff 1.6c.

catchzero is an 8-bit differential current-steering DAC that cancels the
offset of a resistive pressure bridge ahead of the gain-40 PGA of the AB-1
sensor chip. It steers 255 unit currents of pfet current cells into the two
bridge output nodes, so that each code step moves the differential bridge
voltage by one LSB. Both ranges share one reference. The coarse range reaches
12.46 mV at tt in steps of 97.69 uV, and the fine range a
quarter of that. It is built on SKY130 for 1.62 V to 1.98 V and -40 C to 85 C,
and it needs no clock.

## Block diagram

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

The V-to-I converter forces a tenth of a volt from the vref divider onto a
tap of a four-segment res_high_po string, sensed through a switch that
carries no current. The range bit only moves that tap, one segment in coarse
and all four in fine, so the coarse-to-fine ratio rests on resistor matching
and the OTA offset cancels in it. cz_mirror copies the reference current into
the gate line (pbias, pcas) of the current-cell field. The field holds 19
cells, 15 of 16 units each and binary cells of 8, 4, 2 and 1 units, and
cz_steer sends each cell to `outp` or `outn` as the decoder says.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 1.2 V reference, DC load in the table below |
| code[7:0] | input, CMOS | offset binary, code 0 steers every cell to `outn` |
| range | input, CMOS | 0 selects coarse, 1 selects fine |
| outp, outn | output, current | to the bridge output nodes, about vdd/2 |

## Operation

Every cell is always on, and the code only chooses the node that it feeds.
With I_u the unit current and R_b = 2.5 kOhm (each bridge node sees two
5 kOhm arms in parallel), the differential bridge voltage is

    V(code) = (2 code - 255) I_u R_b

At tt the unit current is 19.54 nA in coarse and 4.885 nA in fine. For
example, in the coarse range code 255 gives 12.46 mV, code 0 gives
-12.46 mV, and codes 127 and 128 sit half a step either side of zero. The
common mode of both nodes rises by 255 I_u R_b whatever the code, which the
PGA rejects.

The code and range pins feed static CMOS gates and are not latched. A pin
change acts at once. The code bits should change together, because skew between them
adds to the major-carry glitch. A range change throws the bridge voltage the
wrong way for a while (range-change excursion below). The range should
therefore be set before the offset is trimmed and left alone while the bridge
is read.

Full scale is proportional to the voltage at the vref pin, at
10.41 mV/V at tt. The benches feed vref through 1 kOhm, which stands
for the reference's output, and every figure includes the drop there.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| vref | 1.1 | 1.2 | 1.3 | V |
| vref source resistance | | 1 | | kOhm |
| Bridge arm | | 5 | | kOhm |
| Load on each output, PGA input | | 5 | | pF |
| Code and range levels | vss | | vdd | |

The transfer rows hold with vref at 1.2 V. At 1.1 V the correctable offset falls to 9.638 mV at ff_hot, and at 1.3 V full scale reaches 16.4 mV at ss_cold, outside the 10 mV to 16 mV window.

The figures below come from five corners, which pair each process corner
with low resistance when cold and high resistance when hot:

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | low |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.98 V | 85 C | high |

## Electrical characteristics

Min and max are the least and greatest values over the runs that each row
names, and typical is tt with nominal devices. The limit is the one that
every sign-off run holds the design to. In the last column, "extracted"
means the whole DAC on transistors in ngspice,
with the current-cell field, cz_vi, cz_steer, cz_ota and cz_mirror extracted from their layouts (capacitance only) and the other blocks from their schematics,
and "model" means the Verilog-A model. A block's name before "alone" means
that block's own configuration with the block extracted and bench sources
around it. The mismatch samples run at tt only.

### Transfer

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs | From |
|---|---|---|---|---|---|---|---|---|
| Correctable offset | coarse, smaller of V(255) and -V(0), in transient | 10.51 | 12.46 | 15.14 | mV | 12.2 to 13.3 at tt; ≥ 10 | 5 corners | extracted |
| Full scale, code 255 | coarse | 10.51 | 12.46 | 15.14 | mV | 10 to 16 | 5 corners, 20 samples at tt | extracted |
| Full scale, code 0 | coarse | -15.14 | -12.46 | -10.51 | mV | -16 to -10 | 5 corners, 20 samples at tt | extracted |
| Full scale, code 255 | fine | 2.629 | 3.114 | 3.786 | mV |  | 5 corners, 20 samples at tt | extracted |
| Full scale, code 0 | fine | -3.786 | -3.114 | -2.629 | mV |  | 5 corners, 20 samples at tt | extracted |
| Step (LSB) | coarse, span over 255 | 82.45 | 97.69 | 118.8 | uV |  | 5 corners, 20 samples at tt | extracted |
| Step (LSB) | fine, span over 255 | 20.62 | 24.42 | 29.69 | uV |  | 5 corners, 20 samples at tt | extracted |
| Coarse-to-fine span ratio |  | 3.99 | 4 | 4.008 |  | 3.96 to 4.04 | 5 corners, 20 samples at tt | extracted |
| Largest DNL | coarse | 0.009918 | 0.01426 | 0.1995 | LSB | ≤ 0.5 | 5 corners, 20 samples at tt | extracted |
| Largest DNL | fine | 0.007135 | 0.007162 | 0.2414 | LSB | ≤ 0.5 | 5 corners, 20 samples at tt | extracted |
| Largest INL | coarse, end-point line | 0.009348 | 0.01354 | 0.2416 | LSB | ≤ 1 | 5 corners, 20 samples at tt | extracted |
| Largest INL | fine, end-point line | 0.006093 | 0.006093 | 0.3026 | LSB | ≤ 1 | 5 corners, 20 samples at tt | extracted |
| Missing codes | both ranges | 0 | 0 | 0 | codes | ≤ 0 | 5 corners, 20 samples at tt | extracted |
| Largest DNL of the field alone | worse range, from the cell currents | 0.009379 | 0.01396 | 0.3385 | LSB | ≤ 0.5 | 5 corners, 20 samples at tt | cz_array alone, extracted |

DNL and INL use the end-point line, and the LSB is the measured span over 255.
The field alone is biased by bench sources at each range's unit current.

### Dynamics and start-up

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs | From |
|---|---|---|---|---|---|---|---|---|
| Settling | coarse, code 0 to 255 and back, to 0.5 LSB | 0.08636 | 0.1324 | 0.1499 | us | ≤ 5 | 5 corners, 20 samples at tt | extracted |
| Settling | fine, code 0 to 255 and back, to 0.5 LSB | 0.1336 | 0.1421 | 0.224 |  |  | 5 corners | extracted |
| Major-carry glitch area | coarse, code 127 to 128 and back, worse direction | 6.814 | 21.22 | 45.14 | pV s | ≤ 60 | 5 corners | extracted |
| Major-carry glitch peak | the same steps | 384.5 | 1975 | 3929 | uV |  | 5 corners | extracted |
| Range-change excursion | code 200, either direction | 0.9082 | 1.293 | 2.517 | mV | ≤ 3.5 | 5 corners | extracted |
| Range-change settling | code 200, to 0.5 LSB of the new range | 8.851 | 10.61 | 19.36 | us | ≤ 20 | 5 corners | extracted |
| Start-up, 10 us vdd ramp | from vdd at 90%, code 255, worse range | 24.79 | 26 | 30.42 | us | ≤ 100 | 5 corners | extracted |
| Start-up, 1 us vdd ramp | from the end of the ramp, code 255, worse range | 25.23 | 29.33 | 34.42 | us | ≤ 50 | 5 corners | extracted |
| Start-up, 1 ms vdd ramp | from the end of the ramp, code 255, worse range | 1.549 | 4.331 | 6.859 | us | ≤ 10 | 5 corners | extracted |

Settling is timed from the code edge until the bridge voltage stays within
0.5 LSB of its final value. The glitch area is the integral of
|V(t) - V(new code)| over 1 us from the code edge, where V(new code) is the
settled voltage of the new code. It includes the step's own share, about one
step times the 12.5 ns of the bridge node (about 1.2 pV s). The 10 us ramp is
timed from vdd at 90%, as the specification's start-up row is. The 1 us and
1 ms ramps are timed from the end of the ramp instead, because while vdd is
still rising slowly its slope alone holds the fine range about 20 uV off.
At tt the output stays near zero for about 10 us (coarse) and 20 us (fine)
after a 1 us ramp while the loops start.

### Noise, supply, reference and stability

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs | From |
|---|---|---|---|---|---|---|---|---|
| Noise | 10 Hz to 10 kHz, code 255, coarse | 0.6179 | 0.7208 | 0.8386 | uV rms | ≤ 1 | 5 corners, each also at temp -40 and temp 85 | extracted |
| Noise | 10 Hz to 10 kHz, code 255, fine | 0.3174 | 0.3487 | 0.3862 | uV rms |  | 5 corners, each also at temp -40 and temp 85 | extracted |
| Supply current | vdd pin, code 255 with a mid-scale excursion | 28.12 | 28.12 | 28.12 | uA | ≤ 40 at tt | tt only | extracted |
| vref load | DC, vref 1.1 V to 1.3 V, codes 0 and 255 | 3.393 | 3.948 | 4.688 | uA | ≤ 6 | 5 corners | extracted |
| Full scale over vref | coarse, code 255, over the vref pin voltage at 1.2 V | 8.782 | 10.41 | 12.66 | mV/V |  | 5 corners | extracted |
| Full scale over vref, change | vref 1.1 V and 1.3 V against 1.2 V | 94.77 | 192.1 | 256.7 | ppm | ≤ 1000 | 5 corners | extracted |
| Phase margin, V-to-I loop | worse range | 70.61 | 82.06 | 88.24 | deg | ≥ 60 at tt; ≥ 60 | 5 corners | extracted |
| Phase margin, gate-line loop | worse range | 63.27 | 69.45 | 74.55 | deg | ≥ 60 | 5 corners | extracted |
| Supply rejection | DC, DAC's vdd to bridge voltage, code 255, coarse | 95.63 | 101.5 | 107.5 | dB | ≥ 80 | 5 corners | extracted |
| Supply rejection | 1 kHz, the same | 76.97 | 78.65 | 80.3 | dB |  | 5 corners | extracted |
| Supply current, vref at 0 V | code 255, coarse, mean from 30 us to 50 us after the pull | 28.86 | 59.7 | 371 | nA | ≤ 1000 | 5 corners | extracted |
| Recovery after vref returns | to 0.5 LSB of code 255, coarse | 8.501 | 14.44 | 21.35 | us | ≤ 30 | 5 corners | extracted |

Noise is an estimate from ngspice's `.noise`, with the bridge arms and the
vref source resistance left noiseless. The coarse range is the worse one at
every corner, and both rows include each corner at -40 C and 85 C.

Supply rejection is the DAC's own figure, with the bridge on a source of its
own. In AB-1 the bridge runs from the same supply, and its offset follows vdd
while the correction follows vref. At 10 mV of bridge offset a supply change
of 18 mV therefore moves the residual by one coarse LSB (100 uV), whatever
the DAC's own rejection. AB-1 should rerun the offset search after a supply
change of that size.

Pulling vref to 0 V stops every current of the DAC: the OTA and the mirror
take their bias from vref, so the reference current, the gate line and the
cells all turn off, and what is left is leakage. The power-down rows pull
vref to 0 V for 50 us in transient and then return it to 1.2 V.

### Model

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs | From |
|---|---|---|---|---|---|---|---|---|
| Largest difference between codes 15, 85, 127, 170 and 255 applied directly in the model bench's transistor run and formed from that run's basis codes, both ranges, every corner |  | 0.006622 | 0.02249 | 0.0364 | LSB | ≤ 0.1 | 5 corners | model |
| Largest \|DNL\| of the Verilog-A model, coarse range, characterised at every corner |  | 0.01406 | 0.01751 | 0.02639 | LSB | ≤ 0.5; ≤ 0.5 at tt | 5 corners | model |
| Largest \|DNL\| of the Verilog-A model, fine range, characterised at every corner |  | 0.008251 | 0.008365 | 0.009648 | LSB | ≤ 0.5 | 5 corners | model |
| Largest \|INL\| of the Verilog-A model against the end-point line, coarse range |  | 0.009289 | 0.01335 | 0.022 | LSB | ≤ 1 | 5 corners | model |
| Largest \|INL\| of the Verilog-A model against the end-point line, fine range |  | 0.005557 | 0.005918 | 0.007089 | LSB | ≤ 1 | 5 corners | model |
| Coarse span over fine span of the Verilog-A model |  | 3.999 | 4 | 4 |  | 3.96 to 4.04 | 5 corners | model |
| Largest \|offset + V(code)\| after the offset search's RTL on the model's transfer, in LSB of the range it chose, over bridge offsets inside the correctable range either side of every decision threshold, 22 draws including the yield run's worst-DNL draw, every corner |  | 0.6812 | 0.7477 | 0.8598 | LSB | ≤ 1 | 5 corners | model |
| Searches on the model that did not end with done at coarse code 0 or 255 beyond the correctable range, or without done anywhere, over the same cases |  | 0 | 0 | 0 | cases | ≤ 0 | 5 corners | model |
| Largest difference between the Verilog-A model and the transistors over every code of both ranges |  | 0.006878 | 0.02297 | 0.03132 | LSB | ≤ 0.25 | 5 corners | model |

## Offset search

AB-1 finds the code at start-up with `cz_search`, synthesisable logic in its
own digital domain that reads the ADC's reading of the PGA output. It runs a
successive approximation in the coarse range and keeps a trial bit while the
reading stays below mid-scale plus half a step, so that it rounds instead of
truncating. It then reads the code next to its result and keeps whichever
lies nearer mid-scale. If that coarse code (97 to 158) leaves the offset
within the fine range's reach with a coarse step to spare, the same search
runs in the fine range. `done` then rises, and the code and range are held
until the next `start`.

| Pin | Direction | Description |
|---|---|---|
| clk | input | 1 MHz, the waits are counted in its cycles |
| rst_n | input | asynchronous reset, low active; code 128, coarse, done low |
| start | input | high for one cycle or more; the search starts over while it is high |
| sample[11:0] | input | the ADC's reading of the PGA output, mid-scale 2048 |
| sample_valid | input | high in a cycle whose reading is new |
| code[7:0], range | output | to the DAC's code and range pins |
| done | output | high once the code is held |

The first reading after a code change is taken 6 cycles later (the 5 us
settling row plus one ADC conversion), at the first clock edge with
`sample_valid` high. A range change, and a start from the fine range, waits
21 cycles, from the 20 us limit of the range-change row. Each range takes
nine readings, eight trials and the code beside the result, so a coarse
search needs about 54 cycles and a search that goes on to fine about 124,
with a reading every other cycle as in the benches.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs | From |
|---|---|---|---|---|---|---|---|---|
| Residual | +2.2 mV of bridge offset, ends in fine | 0.186 | 0.3789 | 0.5604 | LSB | ≤ 1 | 5 corners | extracted |
| Clock cycles to done | +2.2 mV, coarse then fine | 124 | 124 | 124 | cycles |  | 5 corners | extracted |
| Residual | -10 mV of bridge offset, coarse | 0.0283 | 0.1504 | 0.5533 | LSB | ≤ 1 | 5 corners | extracted |
| Clock cycles to done | -10 mV, coarse only | 54 | 54 | 54 | cycles |  | 5 corners | extracted |
| Largest residual | either side of every decision threshold, 22 draws a corner | 0.6812 | 0.7477 | 0.8598 | LSB | ≤ 1 | 5 corners | model |
| Cases beyond the range not ending at code 0 or 255 | 0.2 mV grid to +-16 mV | 0 | 0 | 0 | cases | ≤ 0 | 5 corners | model |
| Setup slack | 1 MHz clock, slow and fast Liberty, 5% derate | 787.9 | 787.9 | 787.9 | ns | ≥ 0 at tt | tt only | schematic |
| Hold slack | the same | 0.2539 | 0.2539 | 0.2539 | ns | ≥ 0 at tt | tt only | schematic |

The transistor rows run the whole DAC with the search's routed gates in
Icarus inside ngspice (d_cosim), AB-1's PGA and ADC as bench sources, and
the bridge offset as an unbalanced lower arm. The residual is in LSB of the
range held, with the step taken from the held code's own voltage. The model
rows run the search's RTL on the Verilog-A model's transfer over 22 mismatch
draws a corner, among them the worst-DNL draw of the yield run, at offsets
just either side of every decision the search takes.

![Offset search on transistors](datasheet_search.png)

![Residual after the search on the model](datasheet_search_residuals.png)

## Full scale against vref

Full scale (coarse, code 255) and the vref load at three levels of the vref
source, over the five corners:

| vref | Full scale, min | typ | max | Full scale over vref, min | typ | max | Load, max |
|---|---|---|---|---|---|---|---|
| 1.1 V | 9.638 mV | 11.42 mV | 13.88 mV | 8.784 mV/V | 10.41 mV/V | 12.66 mV/V | 3.74 uA |
| 1.2 V | 10.51 mV | 12.46 mV | 15.14 mV | 8.782 mV/V | 10.41 mV/V | 12.66 mV/V | 4.212 uA |
| 1.3 V | 11.39 mV | 13.49 mV | 16.4 mV | 8.782 mV/V | 10.41 mV/V | 12.66 mV/V | 4.688 uA |

The note under Operating conditions compares these figures with the window of
the full-scale rows.

## Temperature drift

The unit current is the 0.1 V from the vref divider over one segment of the
res_high_po string, so it follows that resistor's temperature coefficient,
and the correction at a fixed code falls as the chip warms. The `temperature`
bench runs the whole DAC at tt and 1.8 V at six temperatures from -40 C to
85 C, on the same netlists as the other benches. At each temperature it holds
code 0 and then code 255 for 1.5 us in each range, and takes the unit current
from the settled bridge voltages as (V(255) - V(0)) / (255 x 2 x 2.5 kOhm).

| Temperature | Unit current, coarse | Unit current, fine | Correction at code 255, coarse |
|---|---|---|---|
| -40 C | 20.1 nA | 5.026 nA | 12.82 mV |
| -15 C | 19.91 nA | 4.979 nA | 12.69 mV |
| 10 C | 19.7 nA | 4.925 nA | 12.56 mV |
| 35 C | 19.46 nA | 4.865 nA | 12.4 mV |
| 60 C | 19.2 nA | 4.799 nA | 12.24 mV |
| 85 C | 18.91 nA | 4.729 nA | 12.06 mV |

The least-squares slope over the six points, divided by the fit's value at its centre (22.5 C), is -487.7 ppm/K in the coarse range and -488.1 ppm/K in the fine range. From -40 C to 85 C the correction at code 255 changes by -0.7584 mV, which is -7.764 coarse LSB of 97.69 uV (the transfer bench's coarse step at tt, 27 C). These figures come from the `temperature` bench of the sign-off run of `.ci/run` at commit 45bedd2cc0dd.

![Unit current against temperature](datasheet_temperature.png)

A correction found at one temperature is therefore off by that much at the
other end of the range. AB-1 should rerun the offset search, or step the code,
once the temperature has moved far enough for the change to exceed the
residual it accepts. The bridge's own offset has a temperature coefficient of
its own, which adds to this at the bridge.

## Yield

The Verilog-A model runs over many mismatch draws at each corner. The table
counts the draws that fail on missing codes, DNL, INL and correctable offset,
and the histogram gives each draw's largest DNL of the worse range.

| Corner | Draws | Yield | Missing codes | DNL over limit | INL over limit | Correction short | Median largest DNL | Largest DNL |
|---|---|---|---|---|---|---|---|---|
| tt | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.1584 LSB | 0.3892 LSB |
| ss_cold | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.193 LSB | 0.4788 LSB |
| ss_hot | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.1403 LSB | 0.3775 LSB |
| ff_cold | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.1966 LSB | 0.4979 LSB |
| ff_hot | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.1415 LSB | 0.3753 LSB |

The yield files say: written by scripts/yield.py (make yield), do not edit. commit bccdbe60195a. command: python3 scripts/yield.py --values build/signoff/catchzero/spec/values.csv.

![Largest DNL of each draw](datasheet_yield_dnl.png)

## Area

| Block | Area | From |
|---|---|---|
| cz_ota | 27315 um² | layout, Magic |
| cz_vi | 10236 um² | layout, Magic |
| cz_mirror | 12002 um² | layout, Magic |
| cz_array | 61749 um² | layout, Magic |
| cz_steer | 515 um² | layout, Magic |
| cz_decoder | 3000 um² die, 1874 um² of cells | placed and routed by the stock OpenROAD flow |
| catchzero | 267425 um² | the whole macro, layout, Magic |

A drawn block's area, dummies included, comes from its own sign-off run,
which measures the layout that LVS matched. The decoder's area comes from the
`flow` bench, which places and routes it alone. The whole macro's area is its
bounding box with the supply rings, from the sign-off run of the assembled
layout (`signoff/catchzero_macro.toml`), and its abstract is
`build/layout/catchzero.lef`, written with the layout by `make layout`.

## Drawn blocks

Every block drawn in Magic has a sign-off configuration of its own, which
checks DRC and LVS and holds the extracted block to its own rows. Those rows
see the wiring of a block and not its placement, so a matched group in a
layout is also checked by a centroid test on the block's placement table.

| Block | Row | Figure | Verdict | Worst, limit and where |
|---|---|---|---|---|
| catchzero_macro | `macro_correction` | correctable bridge offset, coarse range, the whole macro extracted in transient, every corner | pass | 10.512 mV (at least 10, at most 16) at ff_hot; 5 values from 10.512 to 15.141 |
| cz_array | `array_dnl` | largest \|DNL\| over the 256 codes of the drawn field alone, worse range, from each cell's current at that range's unit bias, extracted | pass | 0.338501 LSB (at most 0.5) at tt sample 1; 20 values from 0.10548 to 0.3385 |
| cz_array | `array_dnl_corners` | largest \|DNL\| over the 256 codes of the field alone, worse range, nominal devices at every corner | pass | 0.0233153 LSB (at most 0.5) at ss_cold; 5 values from 0.0093794 to 0.023315 |
| cz_mirror | `mirror_pm_deg` | phase margin of the gate-line loop, opened between in and inbuf, worse range at code 255, with the drawn mirror, the extracted field and the extracted V-to-I converter | pass | 63.3489 deg (at least 60) at ss_cold; 5 values from 63.349 to 74.601 |
| cz_ota | `ota_offset_mv` | input offset of the drawn block alone, extracted, inputs at 0.1 V and output held at the follower's gate voltage, over 20 mismatch samples | pass | 0.788041 mV (at most 1.5) at tt sample 13; 20 values from 0.0043262 to 0.78804 |
| cz_ota | `ota_offset_mv_corners` | input offset of the drawn block alone, extracted, inputs at 0.1 V and output held at the follower's gate voltage, nominal devices at every corner | pass | 0.0148898 mV (at most 1.5) at ff_hot; 5 values from 0.0062609 to 0.01489 |
| cz_steer | `steer_charge_fc` | differential charge that unary pair 7 injects into outp and outn at a gate edge, less the steered step, worse edge, extracted | pass | 6.57286 fC (at most 7.25) at ff_hot; 5 values from 0.91274 to 6.5729 |
| cz_vi | `vi_ratio` | coarse over fine reference current of the drawn block alone, extracted, with the OTA's schematic in the loop, over 20 mismatch samples | pass | 3.98868 (at least 3.98, at most 4.02) at tt sample 6; 20 values from 3.9887 to 4.0066 |
| cz_vi | `vi_ratio_corners` | coarse over fine reference current of the drawn block alone, extracted, with the OTA's schematic in the loop, nominal devices at every corner | pass | 3.99897 (at least 3.98, at most 4.02) at ff_hot; 5 values from 3.999 to 3.9993 |

![catchzero layout](catchzero_layout.png)

The catchzero picture was made by `make doc/catchzero_layout.png` (scripts/layout_png.py) at commit 1d47b5e.

![cz_array layout](cz_array_layout.png)

The cz_array picture was made by `make doc/cz_array_layout.png` (scripts/layout_png.py) at commit c91438b.

![cz_mirror layout](cz_mirror_layout.png)

The cz_mirror picture was made by `make doc/cz_mirror_layout.png` (scripts/layout_png.py) at commit 1d47b5e.

![cz_ota layout](cz_ota_layout.png)

The cz_ota picture was made by `make doc/cz_ota_layout.png` (scripts/layout_png.py) at commit 1d47b5e.

![cz_steer layout](cz_steer_layout.png)

The cz_steer picture was made by `make doc/cz_steer_layout.png` (scripts/layout_png.py) at commit 8949a41.

![cz_vi layout](cz_vi_layout.png)

The cz_vi picture was made by `make doc/cz_vi_layout.png` (scripts/layout_png.py) at commit 8779b0e.

## Routes between the blocks

The macro joins the leaves with straight wires on metal2 to metal4 and a vdd
and vss ring, so AB-1's top level places it as one block with its pins on
metal3 at the right edge (code, range, vref, outp and outn) and its supplies
on the rings' top sides. The benches of the whole DAC still simulate the
leaves extracted one by one, with an estimated load on each route between
them. The table compares those estimates with the capacitance that the
macro's extraction adds to each route beyond what its leaves already hold
(coupling included), from the same run.

| Net | Estimate in catchzero.spice | Extracted route | Extracted, leaves and route | Estimate covers the route |
|---|---|---|---|---|
| pbias | 500 fF | 2.2 fF | 3948.5 fF | yes |
| pcas | 300 fF | 16.6 fF | 98.8 fF | yes |
| c0 | 50 fF | 19.0 fF | 23.0 fF | yes |
| c1 | 50 fF | 17.7 fF | 21.7 fF | yes |
| c2 | 50 fF | 17.3 fF | 21.3 fF | yes |
| c3 | 50 fF | 17.3 fF | 21.3 fF | yes |
| c4 | 50 fF | 17.3 fF | 21.3 fF | yes |
| c5 | 50 fF | 17.1 fF | 21.1 fF | yes |
| c6 | 50 fF | 16.6 fF | 20.6 fF | yes |
| c7 | 50 fF | 14.7 fF | 18.7 fF | yes |
| c8 | 50 fF | 14.1 fF | 18.1 fF | yes |
| c9 | 50 fF | 13.6 fF | 17.6 fF | yes |
| c10 | 50 fF | 13.9 fF | 17.9 fF | yes |
| c11 | 50 fF | 13.3 fF | 17.3 fF | yes |
| c12 | 50 fF | 12.0 fF | 16.0 fF | yes |
| c13 | 50 fF | 11.4 fF | 15.4 fF | yes |
| c14 | 50 fF | 10.9 fF | 14.9 fF | yes |
| c15 | 50 fF | 10.7 fF | 13.7 fF | yes |
| c16 | 50 fF | 10.0 fF | 12.6 fF | yes |
| c17 | 50 fF | 9.3 fF | 11.6 fF | yes |
| c18 | 50 fF | 8.6 fF | 10.9 fF | yes |

## Plots

Each plot names its run at its foot.

![Transfer of both ranges](datasheet_transfer.png)

The transfer of both ranges at the five corners, with tt drawn heavy. Each
run applies the 20 codes that switch one cell each (0, 1, 2, 4, 8 and the
multiples of 16), holds each for 4 us, and forms every other code as the sum
of their steps, since every cell is always on and only changes sides. The
runs without mismatch also apply codes 15, 85, 127, 170 and 255 directly,
and their largest difference from the formed values is
0.0003911 to 0.004895 LSB over the five corners.

![DNL and INL per code](datasheet_linearity.png)

DNL and INL per code at tt and in the mismatch sample with the largest
figure of each panel, from the formed transfer.

![Noise density](datasheet_noise.png)

Noise density at code 255 in both ranges at tt and at the corner with the
most noise.

![Settling](datasheet_settling.png)

The error after a full-scale code step at tt, in coarse LSB, with the
0.5 LSB band.

![Major-carry glitch](datasheet_glitch.png)

The major-carry glitch at tt and at the corner with the largest area.

## Not met in this run

Every row of every configuration was met.
