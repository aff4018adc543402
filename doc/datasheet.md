# catchzero datasheet

Written by `make datasheet` (scripts/datasheet.py and scripts/plots.py) from the sign-off run of `.ci/run` at commit c11598e954d6, signoff 1.6c.

catchzero is an 8-bit differential current-steering DAC that cancels the
offset of a resistive pressure bridge ahead of the gain-40 PGA of the AB-1
sensor chip. It steers 255 unit currents of pfet current cells into the two
bridge output nodes, so that each code step moves the differential bridge
voltage by one LSB. Both ranges share one reference. The coarse range reaches
12.45 mV at tt in steps of 97.68 uV, and the fine range a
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
example, in the coarse range code 255 gives 12.45 mV, code 0 gives
-12.45 mV, and codes 127 and 128 sit half a step either side of zero. The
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
with the current-cell field, cz_vi and cz_steer extracted from their layouts (capacitance only) and the other blocks from their schematics,
and "model" means the Verilog-A model. A block's name before "alone" means
that block's own configuration with the block extracted and bench sources
around it. The mismatch samples run at tt only.

### Transfer

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs | From |
|---|---|---|---|---|---|---|---|---|
| Correctable offset | coarse, smaller of V(255) and -V(0), in transient | 10.51 | 12.45 | 15.14 | mV | 12.2 to 13.3 at tt; ≥ 10 | 5 corners | extracted |
| Full scale, code 255 | coarse | 10.51 | 12.45 | 15.14 | mV | 10 to 16 | 5 corners, 20 samples at tt | extracted |
| Full scale, code 0 | coarse | -15.14 | -12.45 | -10.51 | mV | -16 to -10 | 5 corners, 20 samples at tt | extracted |
| Full scale, code 255 | fine | 2.629 | 3.114 | 3.786 | mV |  | 5 corners, 20 samples at tt | extracted |
| Full scale, code 0 | fine | -3.786 | -3.114 | -2.629 | mV |  | 5 corners, 20 samples at tt | extracted |
| Step (LSB) | coarse, span over 255 | 82.44 | 97.68 | 118.7 | uV |  | 5 corners, 20 samples at tt | extracted |
| Step (LSB) | fine, span over 255 | 20.62 | 24.42 | 29.69 | uV |  | 5 corners, 20 samples at tt | extracted |
| Coarse-to-fine span ratio |  | 3.989 | 3.999 | 4.006 |  | 3.96 to 4.04 | 5 corners, 20 samples at tt | extracted |
| Largest DNL | coarse | 0.008515 | 0.01143 | 0.2551 | LSB | ≤ 0.5 | 5 corners, 20 samples at tt | extracted |
| Largest DNL | fine | 0.007476 | 0.007476 | 0.2759 | LSB | ≤ 0.5 | 5 corners, 20 samples at tt | extracted |
| Largest INL | coarse, end-point line | 0.00817 | 0.01088 | 0.4012 | LSB | ≤ 1 | 5 corners, 20 samples at tt | extracted |
| Largest INL | fine, end-point line | 0.006181 | 0.006181 | 0.4349 | LSB | ≤ 1 | 5 corners, 20 samples at tt | extracted |
| Missing codes | both ranges | 0 | 0 | 0 | codes | ≤ 0 | 5 corners, 20 samples at tt | extracted |
| Largest DNL of the field alone | worse range, from the cell currents | 0.007997 | 0.01063 | 0.3366 | LSB | ≤ 0.5 | 5 corners, 20 samples at tt | cz_array alone, extracted |

DNL and INL use the end-point line, and the LSB is the measured span over 255.
The field alone is biased by bench sources at each range's unit current.

### Dynamics and start-up

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs | From |
|---|---|---|---|---|---|---|---|---|
| Settling | coarse, code 0 to 255 and back, to 0.5 LSB | 0.1147 | 0.1343 | 0.1523 | us | ≤ 5 | 5 corners, 20 samples at tt | extracted |
| Settling | fine, code 0 to 255 and back, to 0.5 LSB | 0.1394 | 0.1614 | 0.1849 |  |  | 5 corners | extracted |
| Major-carry glitch area | coarse, code 127 to 128 and back, worse direction | 6.16 | 23.43 | 51.88 | pV s | ≤ 60 | 5 corners | extracted |
| Major-carry glitch peak | the same steps | 331.7 | 1850 | 3813 | uV |  | 5 corners | extracted |
| Range-change excursion | code 200, either direction | 1.47 | 2.119 | 3.248 | mV | ≤ 3.5 | 5 corners | extracted |
| Range-change settling | code 200, to 0.5 LSB of the new range | 8.037 | 10.49 | 17.84 | us | ≤ 20 | 5 corners | extracted |
| Start-up, 10 us vdd ramp | from vdd at 90%, code 255, worse range | 19.08 | 22.33 | 33.21 | us | ≤ 100 | 5 corners | extracted |
| Start-up, 1 us vdd ramp | from the end of the ramp, code 255, worse range | 22.8 | 25.93 | 37.37 | us | ≤ 50 | 5 corners | extracted |
| Start-up, 1 ms vdd ramp | from the end of the ramp, code 255, worse range | 0.868 | 3.241 | 5.594 | us | ≤ 10 | 5 corners | extracted |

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
| Noise | 10 Hz to 10 kHz, code 255, coarse | 0.6477 | 0.7473 | 0.8667 | uV rms | ≤ 1 | 5 corners, each also at temp -40 and temp 85 | extracted |
| Noise | 10 Hz to 10 kHz, code 255, fine | 0.304 | 0.3345 | 0.3734 | uV rms |  | 5 corners, each also at temp -40 and temp 85 | extracted |
| Supply current | vdd pin, code 255 with a mid-scale excursion | 25.98 | 25.98 | 25.98 | uA | ≤ 40 at tt | tt only | extracted |
| vref load | DC, vref 1.1 V to 1.3 V, codes 0 and 255 | 3.393 | 3.948 | 4.688 | uA | ≤ 6 | 5 corners | extracted |
| Full scale over vref | coarse, code 255, over the vref pin voltage at 1.2 V | 8.782 | 10.41 | 12.66 | mV/V |  | 5 corners | extracted |
| Full scale over vref, change | vref 1.1 V and 1.3 V against 1.2 V | 15.8 | 67.25 | 71.75 | ppm | ≤ 1000 | 5 corners | extracted |
| Phase margin, V-to-I loop | worse range | 74.78 | 85.26 | 91.16 | deg | ≥ 60 | 5 corners | extracted |
| Phase margin, gate-line loop | worse range | 64.67 | 69.8 | 74.11 | deg | ≥ 60 | 5 corners | extracted |

Noise is an estimate from ngspice's `.noise`, with the bridge arms and the
vref source resistance left noiseless. The coarse range is the worse one at
every corner, and both rows include each corner at -40 C and 85 C.

### Model

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs | From |
|---|---|---|---|---|---|---|---|---|
| Largest difference between the model bench's transistor sweep of every code and its values formed from the sweep's own basis codes, both ranges, every corner |  | 0.01905 | 0.03205 | 0.07588 | LSB | ≤ 0.1 | 5 corners | model |
| Largest \|DNL\| of the Verilog-A model, coarse range, characterised at every corner |  | 0.01267 | 0.01587 | 0.02179 | LSB | ≤ 0.5 | 5 corners | model |
| Largest \|DNL\| of the Verilog-A model, fine range, characterised at every corner |  | 0.009874 | 0.01064 | 0.01243 | LSB | ≤ 0.5 | 5 corners | model |
| Largest \|INL\| of the Verilog-A model against the end-point line, coarse range |  | 0.008154 | 0.01078 | 0.01628 | LSB | ≤ 1 | 5 corners | model |
| Largest \|INL\| of the Verilog-A model against the end-point line, fine range |  | 0.006928 | 0.007632 | 0.008445 | LSB | ≤ 1 | 5 corners | model |
| Coarse span over fine span of the Verilog-A model |  | 3.999 | 3.999 | 3.999 |  | 3.96 to 4.04 | 5 corners | model |
| Largest difference between the Verilog-A model and the transistors over every code of both ranges |  | 0.0195 | 0.03 | 0.05818 | LSB | ≤ 0.25 | 5 corners | model |

## Full scale against vref

Full scale (coarse, code 255) and the vref load at three levels of the vref
source, over the five corners:

| vref | Full scale, min | typ | max | Full scale over vref, min | typ | max | Load, max |
|---|---|---|---|---|---|---|---|
| 1.1 V | 9.637 mV | 11.42 mV | 13.88 mV | 8.783 mV/V | 10.41 mV/V | 12.66 mV/V | 3.74 uA |
| 1.2 V | 10.51 mV | 12.45 mV | 15.14 mV | 8.782 mV/V | 10.41 mV/V | 12.66 mV/V | 4.212 uA |
| 1.3 V | 11.39 mV | 13.49 mV | 16.4 mV | 8.782 mV/V | 10.41 mV/V | 12.66 mV/V | 4.688 uA |

## Yield

The Verilog-A model runs over many mismatch draws at each corner. The table
counts the draws that fail on missing codes, DNL, INL and correctable offset,
and the histogram gives each draw's largest DNL of the worse range.

| Corner | Draws | Yield | Missing codes | DNL over limit | INL over limit | Correction short | Median largest DNL | Largest DNL |
|---|---|---|---|---|---|---|---|---|
| tt | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.1771 LSB | 0.4409 LSB |
| ss_cold | 10000 | 99.95 % | 0 | 5 | 0 | 0 | 0.2229 LSB | 0.5488 LSB |
| ss_hot | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.159 LSB | 0.4266 LSB |
| ff_cold | 10000 | 99.93 % | 0 | 7 | 0 | 0 | 0.2249 LSB | 0.5753 LSB |
| ff_hot | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.1591 LSB | 0.4158 LSB |

The yield files say: written by scripts/yield.py (make yield), do not edit. commit d7d6fb1b7cae with uncommitted changes to README.md, doc/design_review.rst. command: python3 scripts/yield.py --values /tmp/ci_clone2/build/signoff/catchzero/spec/values.csv.

![Largest DNL of each draw](datasheet_yield_dnl.png)

## Area

| Block | Area | From |
|---|---|---|
| cz_ota | not drawn, 12031 um² of devices | gates, resistor bodies and MIM plates of the schematic |
| cz_vi | 10236 um² | layout, Magic |
| cz_mirror | not drawn, 8246 um² of devices | gates, resistor bodies and MIM plates of the schematic |
| cz_array | 37588 um² | layout, Magic |
| cz_steer | 515 um² | layout, Magic |
| cz_decoder | 2500 um² die, 1489 um² of cells | placed and routed by the stock OpenROAD flow |

A drawn block's area, dummies included, comes from its own sign-off run,
which measures the layout that LVS matched. The decoder's area comes from the
`flow` bench, which places and routes it alone. For an analog block that has
no layout yet, the table gives the summed area of its devices (gate areas,
resistor bodies and MIM capacitor plates), which is a floor for its layout
and not an estimate of it. The area of the whole DAC is not known until the
blocks are assembled.

## Drawn blocks

Every block drawn in Magic has a sign-off configuration of its own, which
checks DRC and LVS and holds the extracted block to its own rows. Those rows
see the wiring of a block and not its placement, so a matched group in a
layout is also checked by a centroid test on the block's placement table.

| Block | Row | Figure | Verdict | Worst, limit and where |
|---|---|---|---|---|
| cz_array | `array_dnl` | largest \|DNL\| over the 256 codes of the drawn field alone, worse range, from each cell's current at that range's unit bias, extracted | pass | 0.336641 LSB (at most 0.5) at tt sample 11; 20 values from 0.10782 to 0.33664 |
| cz_array | `array_dnl_corners` | largest \|DNL\| over the 256 codes of the field alone, worse range, nominal devices at every corner | pass | 0.01613 LSB (at most 0.5) at ss_cold; 5 values from 0.0079973 to 0.01613 |
| cz_steer | `steer_charge_fc` | differential charge that unary pair 7 injects into outp and outn at a gate edge, less the steered step, worse edge, extracted | pass | 6.57286 fC (at most 7.25) at ff_hot; 5 values from 0.91274 to 6.5729 |
| cz_vi | `vi_ratio` | coarse over fine reference current of the drawn block alone, extracted, with the OTA's schematic in the loop, over 20 mismatch samples | pass | 3.98868 (at least 3.98, at most 4.02) at tt sample 6; 20 values from 3.9887 to 4.0066 |
| cz_vi | `vi_ratio_corners` | coarse over fine reference current of the drawn block alone, extracted, with the OTA's schematic in the loop, nominal devices at every corner | pass | 3.99905 (at least 3.98, at most 4.02) at ss_hot; 5 values from 3.999 to 3.9993 |

![cz_array layout](cz_array_layout.png)

The cz_array picture was made by `make doc/cz_array_layout.png` (scripts/layout_png.py) at commit 16568d3.

![cz_steer layout](cz_steer_layout.png)

The cz_steer picture was made by `make doc/cz_steer_layout.png` (scripts/layout_png.py) at commit 8949a41.

![cz_vi layout](cz_vi_layout.png)

The cz_vi picture was made by `make doc/cz_vi_layout.png` (scripts/layout_png.py) at commit 8779b0e.

## Plots

Each plot names its run at its foot.

![Transfer of both ranges](datasheet_transfer.png)

The transfer of both ranges at the five corners, with tt drawn heavy. Each
run applies the 20 codes that switch one cell each (0, 1, 2, 4, 8 and the
multiples of 16), holds each for 4 us, and forms every other code as the sum
of their steps, since every cell is always on and only changes sides. The
runs without mismatch also apply codes 15, 85, 127, 170 and 255 directly,
and their largest difference from the formed values is
0.0004928 to 0.002942 LSB over the five corners.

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

- The stretch row `dnl_coarse_stretch` (catchzero) is missed: 0.255069 LSB (at most 0.25) at tt sample 9; 20 values from 0.078678 to 0.25507, 1 outside.
- The stretch row `dnl_fine_stretch` (catchzero) is missed: 0.275891 LSB (at most 0.25) at tt sample 9; 20 values from 0.089912 to 0.27589, 1 outside.
