# catchzero datasheet

%%stamp%%

catchzero is an 8-bit differential current-steering DAC that cancels the
offset of a resistive pressure bridge ahead of the gain-40 PGA of the AB-1
sensor chip. It steers 255 unit currents of pfet current cells into the two
bridge output nodes, so that each code step moves the differential bridge
voltage by one LSB. Both ranges share one reference. The coarse range reaches
{at:transfer.fs_pos_mv@tt} mV at tt in steps of {at:transfer.lsb_coarse_uv@tt} uV, and the fine range a
quarter of that. It is built on SKY130 for 1.62 V to 1.98 V and -40 C to 85 C,
and it needs no clock.

## Block diagram

%%diagram%%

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

At tt the unit current is {at:transfer.unit_coarse_na@tt} nA in coarse and {at:transfer.unit_fine_na@tt} nA in fine. For
example, in the coarse range code 255 gives {at:transfer.fs_pos_mv@tt} mV, code 0 gives
{at:transfer.fs_neg_mv@tt} mV, and codes 127 and 128 sit half a step either side of zero. The
common mode of both nodes rises by 255 I_u R_b whatever the code, which the
PGA rejects.

The code and range pins feed static CMOS gates and are not latched. A pin
change acts at once. The code bits should change together, because skew between them
adds to the major-carry glitch. A range change throws the bridge voltage the
wrong way for a while (range-change excursion below). The range should
therefore be set before the offset is trimmed and left alone while the bridge
is read.

Full scale is proportional to the voltage at the vref pin, at
{at:reference.fs_per_vref_1200@tt} mV/V at tt. The benches feed vref through 1 kOhm, which stands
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

%%vref_window%%

The figures below come from five corners, which pair each process corner
with low resistance when cold and high resistance when hot:

%%corners%%

## Electrical characteristics

Min and max are the least and greatest values over the runs that each row
names, and typical is tt with nominal devices. The limit is the one that
every sign-off run holds the design to. In the last column, "extracted"
means the whole DAC on transistors in ngspice,
%%extracted%%
and "model" means the Verilog-A model. A block's name before "alone" means
that block's own configuration with the block extracted and bench sources
around it. The mismatch samples run at tt only.

### Transfer

%%static%%

DNL and INL use the end-point line, and the LSB is the measured span over 255.
The field alone is biased by bench sources at each range's unit current.

### Dynamics and start-up

%%dynamic%%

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

%%power%%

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

%%model%%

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

%%search%%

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

%%vref%%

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

%%temperature%%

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

%%yield%%

%%yield_run%%

![Largest DNL of each draw](datasheet_yield_dnl.png)

## Area

%%area%%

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

%%drawn_rows%%

%%layouts%%

## Routes between the blocks

The macro joins the leaves with straight wires on metal2 to metal4 and a vdd
and vss ring, so AB-1's top level places it as one block with its pins on
metal3 at the right edge (code, range, vref, outp and outn) and its supplies
on the rings' top sides. The benches of the whole DAC still simulate the
leaves extracted one by one, with an estimated load on each route between
them. The table compares those estimates with the capacitance that the
macro's extraction adds to each route beyond what its leaves already hold
(coupling included), from the same run.

%%routes%%

## Plots

Each plot names its run at its foot.

![Transfer of both ranges](datasheet_transfer.png)

The transfer of both ranges at the five corners, with tt drawn heavy. Each
run applies the 20 codes that switch one cell each (0, 1, 2, 4, 8 and the
multiples of 16), holds each for 4 us, and forms every other code as the sum
of their steps, since every cell is always on and only changes sides. The
runs without mismatch also apply codes 15, 85, 127, 170 and 255 directly,
and their largest difference from the formed values is
{range:transfer.superposition_check_lsb} LSB over the five corners.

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

%%open%%
