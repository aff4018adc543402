# catchzero datasheet

Written by `make datasheet` (scripts/datasheet.py and scripts/plots.py) from the sign-off run of `.ci/run` at commit 024aa96c3264, signoff 1.6c.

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
| Correctable offset | coarse, smaller of V(255) and -V(0), in transient | 10.51 | 12.46 | 15.14 | mV | 12.2 to 13.3 at tt; ≥ 10 | 5 corners | extracted |
| Full scale, code 255 | coarse | 10.51 | 12.46 | 15.14 | mV | 10 to 16 | 5 corners, 20 samples at tt | extracted |
| Full scale, code 0 | coarse | -15.14 | -12.46 | -10.51 | mV | -16 to -10 | 5 corners, 20 samples at tt | extracted |
| Full scale, code 255 | fine | 2.629 | 3.114 | 3.786 | mV |  | 5 corners, 20 samples at tt | extracted |
| Full scale, code 0 | fine | -3.786 | -3.114 | -2.629 | mV |  | 5 corners, 20 samples at tt | extracted |
| Step (LSB) | coarse, span over 255 | 82.45 | 97.69 | 118.8 | uV |  | 5 corners, 20 samples at tt | extracted |
| Step (LSB) | fine, span over 255 | 20.62 | 24.42 | 29.69 | uV |  | 5 corners, 20 samples at tt | extracted |
| Coarse-to-fine span ratio |  | 3.987 | 4 | 4.008 |  | 3.96 to 4.04 | 5 corners, 20 samples at tt | extracted |
| Largest DNL | coarse | 0.01002 | 0.01507 | 0.1824 | LSB | ≤ 0.5 | 5 corners, 20 samples at tt | extracted |
| Largest DNL | fine | 0.006339 | 0.006339 | 0.216 | LSB | ≤ 0.5 | 5 corners, 20 samples at tt | extracted |
| Largest INL | coarse, end-point line | 0.009624 | 0.0144 | 0.2993 | LSB | ≤ 1 | 5 corners, 20 samples at tt | extracted |
| Largest INL | fine, end-point line | 0.005116 | 0.005116 | 0.3613 | LSB | ≤ 1 | 5 corners, 20 samples at tt | extracted |
| Missing codes | both ranges | 0 | 0 | 0 | codes | ≤ 0 | 5 corners, 20 samples at tt | extracted |
| Largest DNL of the field alone | worse range, from the cell currents | 0.009379 | 0.01396 | 0.3385 | LSB | ≤ 0.5 | 5 corners, 20 samples at tt | cz_array alone, extracted |

DNL and INL use the end-point line, and the LSB is the measured span over 255.
The field alone is biased by bench sources at each range's unit current.

### Dynamics and start-up

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs | From |
|---|---|---|---|---|---|---|---|---|
| Settling | coarse, code 0 to 255 and back, to 0.5 LSB | 0.103 | 0.1344 | 0.1524 | us | ≤ 5 | 5 corners, 20 samples at tt | extracted |
| Settling | fine, code 0 to 255 and back, to 0.5 LSB | 0.1395 | 0.1614 | 0.185 |  |  | 5 corners | extracted |
| Major-carry glitch area | coarse, code 127 to 128 and back, worse direction | 6.171 | 23.44 | 51.88 | pV s | ≤ 60 | 5 corners | extracted |
| Major-carry glitch peak | the same steps | 332.6 | 1850 | 3813 | uV |  | 5 corners | extracted |
| Range-change excursion | code 200, either direction | 0.8056 | 1.106 | 2.677 | mV | ≤ 3.5 | 5 corners | extracted |
| Range-change settling | code 200, to 0.5 LSB of the new range | 8.756 | 10.5 | 17.6 | us | ≤ 20 | 5 corners | extracted |
| Start-up, 10 us vdd ramp | from vdd at 90%, code 255, worse range | 23.86 | 24.36 | 26.81 | us | ≤ 100 | 5 corners | extracted |
| Start-up, 1 us vdd ramp | from the end of the ramp, code 255, worse range | 23.99 | 28.22 | 30.6 | us | ≤ 50 | 5 corners | extracted |
| Start-up, 1 ms vdd ramp | from the end of the ramp, code 255, worse range | 1.413 | 3.988 | 6.543 | us | ≤ 10 | 5 corners | extracted |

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
| Noise | 10 Hz to 10 kHz, code 255, coarse | 0.6153 | 0.7183 | 0.8361 | uV rms | ≤ 1 | 5 corners, each also at temp -40 and temp 85 | extracted |
| Noise | 10 Hz to 10 kHz, code 255, fine | 0.3129 | 0.3442 | 0.3816 | uV rms |  | 5 corners, each also at temp -40 and temp 85 | extracted |
| Supply current | vdd pin, code 255 with a mid-scale excursion | 28.09 | 28.09 | 28.09 | uA | ≤ 40 at tt | tt only | extracted |
| vref load | DC, vref 1.1 V to 1.3 V, codes 0 and 255 | 3.393 | 3.948 | 4.688 | uA | ≤ 6 | 5 corners | extracted |
| Full scale over vref | coarse, code 255, over the vref pin voltage at 1.2 V | 8.783 | 10.41 | 12.66 | mV/V |  | 5 corners | extracted |
| Full scale over vref, change | vref 1.1 V and 1.3 V against 1.2 V | 118.5 | 220.9 | 289.2 | ppm | ≤ 1000 | 5 corners | extracted |
| Phase margin, V-to-I loop | worse range | 74.89 | 85.32 | 91.22 | deg | ≥ 60 | 5 corners | extracted |
| Phase margin, gate-line loop | worse range | 61 | 67.54 | 73.01 | deg | ≥ 60 | 5 corners | extracted |

Noise is an estimate from ngspice's `.noise`, with the bridge arms and the
vref source resistance left noiseless. The coarse range is the worse one at
every corner, and both rows include each corner at -40 C and 85 C.

### Model

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs | From |
|---|---|---|---|---|---|---|---|---|
| Largest difference between codes 15, 85, 127, 170 and 255 applied directly in the model bench's transistor run and formed from that run's basis codes, both ranges, every corner |  | 0.005945 | 0.005945 | 0.02671 | LSB | ≤ 0.1 | 5 corners | model |
| Largest \|DNL\| of the Verilog-A model, coarse range, characterised at every corner |  | 0.01418 | 0.01951 | 0.02964 | LSB | ≤ 0.5 | 5 corners | model |
| Largest \|DNL\| of the Verilog-A model, fine range, characterised at every corner |  | 0.00831 | 0.00953 | 0.01091 | LSB | ≤ 0.5 | 5 corners | model |
| Largest \|INL\| of the Verilog-A model against the end-point line, coarse range |  | 0.009575 | 0.01427 | 0.02388 | LSB | ≤ 1 | 5 corners | model |
| Largest \|INL\| of the Verilog-A model against the end-point line, fine range |  | 0.005929 | 0.007078 | 0.007687 | LSB | ≤ 1 | 5 corners | model |
| Coarse span over fine span of the Verilog-A model |  | 3.999 | 4 | 4 |  | 3.96 to 4.04 | 5 corners | model |
| Largest difference between the Verilog-A model and the transistors over every code of both ranges |  | 0.004579 | 0.007387 | 0.0099 | LSB | ≤ 0.25 | 5 corners | model |

## Full scale against vref

Full scale (coarse, code 255) and the vref load at three levels of the vref
source, over the five corners:

| vref | Full scale, min | typ | max | Full scale over vref, min | typ | max | Load, max |
|---|---|---|---|---|---|---|---|
| 1.1 V | 9.638 mV | 11.42 mV | 13.88 mV | 8.784 mV/V | 10.41 mV/V | 12.66 mV/V | 3.74 uA |
| 1.2 V | 10.51 mV | 12.46 mV | 15.14 mV | 8.783 mV/V | 10.41 mV/V | 12.66 mV/V | 4.212 uA |
| 1.3 V | 11.39 mV | 13.49 mV | 16.4 mV | 8.782 mV/V | 10.41 mV/V | 12.66 mV/V | 4.688 uA |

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

The least-squares slope over the six points, divided by the fit's value at its centre (22.5 C), is -487.6 ppm/K in the coarse range and -488.1 ppm/K in the fine range. From -40 C to 85 C the correction at code 255 changes by -0.7582 mV, which is -7.761 coarse LSB of 97.69 uV (the transfer bench's coarse step at tt, 27 C). These figures come from the `temperature` bench of the sign-off run of `.ci/run` at commit 024aa96c3264.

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
| tt | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.1583 LSB | 0.3891 LSB |
| ss_cold | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.193 LSB | 0.4786 LSB |
| ss_hot | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.1403 LSB | 0.3774 LSB |
| ff_cold | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.1966 LSB | 0.498 LSB |
| ff_hot | 10000 | 100 % | 0 | 0 | 0 | 0 | 0.1416 LSB | 0.3752 LSB |

The yield files say: written by scripts/yield.py (make yield), do not edit. commit 87cbdf8faf7c. command: python3 scripts/yield.py --values build/signoff/catchzero/spec/values.csv.

![Largest DNL of each draw](datasheet_yield_dnl.png)

## Area

| Block | Area | From |
|---|---|---|
| cz_ota | not drawn, 12031 um² of devices | gates, resistor bodies and MIM plates of the schematic |
| cz_vi | 10236 um² | layout, Magic |
| cz_mirror | not drawn, 8265 um² of devices | gates, resistor bodies and MIM plates of the schematic |
| cz_array | 61749 um² | layout, Magic |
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
| cz_array | `array_dnl` | largest \|DNL\| over the 256 codes of the drawn field alone, worse range, from each cell's current at that range's unit bias, extracted | pass | 0.338501 LSB (at most 0.5) at tt sample 1; 20 values from 0.10548 to 0.3385 |
| cz_array | `array_dnl_corners` | largest \|DNL\| over the 256 codes of the field alone, worse range, nominal devices at every corner | pass | 0.0233153 LSB (at most 0.5) at ss_cold; 5 values from 0.0093794 to 0.023315 |
| cz_steer | `steer_charge_fc` | differential charge that unary pair 7 injects into outp and outn at a gate edge, less the steered step, worse edge, extracted | pass | 6.57286 fC (at most 7.25) at ff_hot; 5 values from 0.91274 to 6.5729 |
| cz_vi | `vi_ratio` | coarse over fine reference current of the drawn block alone, extracted, with the OTA's schematic in the loop, over 20 mismatch samples | pass | 3.98868 (at least 3.98, at most 4.02) at tt sample 6; 20 values from 3.9887 to 4.0066 |
| cz_vi | `vi_ratio_corners` | coarse over fine reference current of the drawn block alone, extracted, with the OTA's schematic in the loop, nominal devices at every corner | pass | 3.99898 (at least 3.98, at most 4.02) at ff_hot; 5 values from 3.999 to 3.9993 |

![cz_array layout](cz_array_layout.png)

The cz_array picture was made by `make doc/cz_array_layout.png` (scripts/layout_png.py) at commit c91438b.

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
0.0005162 to 0.002851 LSB over the five corners.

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
