Behavioural model
=================

``model/catchzero.va`` is a continuous-time Verilog-A model of the whole DAC,
with the pins of the ``catchzero`` subcircuit. OpenVAF compiles it
(``make model``) and ngspice loads it as an OSDI device. We use it where a
transistor run would be too long, such as the yield over 10,000 mismatch
draws, and as a drop-in view of the IP in a larger simulation.

Equations
---------

Every pin is read through a smooth step, because OpenVAF compiles ``cross``,
``timer`` and ``transition`` but they then behave wrongly. A code or range pin
at voltage V is at level

    b(V) = (1 + tanh((V - V_dd/2) / v_edge)) / 2, with v_edge = 20 mV.

The upper four bits give the thermometer count n = b4 + 2 b5 + 4 b6 + 8 b7,
and unary cell i (0 to 14) is on by the share s_i = (1 + tanh((n - i - 1/2) /
0.05)) / 2. The binary cells 15 to 18 are on by b3, b2, b1 and b0.

A range change settles as one pole. The state f follows the range pin,

    tau_range df/dt + f = b(range),

and each cell's current and output conductance are blended between their
coarse and fine values by f. Full scale follows the reference pin, so

    I_k = (V_ref / V_ref,char) (I_k,coarse + (I_k,fine - I_k,coarse) f).

The cells steered to each output add up, and that sum reaches the output
through a second pole for the switches,

    tau_steer dI_p/dt + I_p = sum_k s_k I_k,

and the same for outn with the shares 1 - s_k. The cells' output conductance
then takes away what the output voltage gains over the characterisation
voltage v_out,

    I(vdd -> outp) = I_p - sum_k s_k g_k (V_outp - v_out).

The supply pin draws the quiescent current of the range (blended by f), and
the reference pin draws g_vref V_ref.

Characterisation
----------------

``model/bench.py`` takes every parameter from block simulations at the corner
that it runs at. The decks include ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, so they simulate the same devices, corner and extracted
field as every other bench.

1. The cell currents. The top level without its switches (derived from
   ``catchzero.spice``, so a change of wiring reaches it) is biased from vdd and
   from vref through 1 kOhm, with every cell output held at vdd/2 by a source.
   An operating point in each range gives the 19 currents with the real mirror
   bias, and a second one with the outputs 50 mV higher gives each cell's
   output conductance. The same points give the quiescent supply current and
   the vref load.
2. The settling. The whole top level, with both outputs held at vdd/2, takes a
   code step from 0 to 255 at 1 us and a range change from coarse to fine at
   3 us. Each time constant is the time after its step when the outp current
   last leaves a band of 5% of the step around its final value, divided by
   ln 20. A 10% to 90% rise would read the switches' gate charge, which the
   held sources take in full, and the deck uses Gear integration because the
   trapezoidal rule makes their current ring.

The parameters go into ``catchzero_model.spice`` in the run folder, as a
``.model catchzero_model catchzero`` card.

The ``model`` command bench characterises the model at its corner, sweeps it
over every code of both ranges, one code each 0.5 us, and prints the model's
own DNL, INL, full scale and range ratio through ``measure/transfer.py``. It
then runs the transistors as the ``transfer`` bench does: the 20 basis codes
and codes 15, 85, 127, 170 and 255, each held 4 us, with every other code
formed from the basis. It prints ``error_lsb``, the largest difference between
model and formed transistor codes over every code of both ranges in that
range's LSB, and ``superposition_error_lsb``, the largest difference between
the five direct codes and their formed values. An earlier form swept the
transistors over every code too, but with the stacked unit that sweep took
about 15 minutes a corner. The model's own transfer had a bench of its own
(``model_transfer``) until CI time ran short, since each run of the whole
DAC's netlist costs some 20 s of setup before any analysis.

Offset search on the model
--------------------------

The ``model`` bench also checks the start-up offset search (``rtl/cz_search.sv``)
on the model's transfer, once it has the corner's card. The search only ever
sees settled ADC readings of the bridge, so all it needs of a draw is its table
of 256 codes in each range, and the RTL runs against those tables in Icarus
with no analog simulation in the loop.

We use 22 draws a corner: the corner's own card, the worst-DNL draw of the last
``make yield`` applied to that card, and 20 draws with a fixed seed from the
spreads that the same yield run drew from. ``doc/yield_draws.csv`` holds those
spreads and the worst draw, as every cell's current relative to the nominal
card in both ranges. One DC deck of all 22 instances, built as the yield run
builds its decks, gives every table.

The testbench (``model/search_check.sv``) reads the tables and a list of cases,
each a draw and a bridge offset. Its ADC reads

    sample = 2048 + round((offset + V(code)) / 7.324 uV), clipped to 0 to 4095,

which is AB-1's 12-bit reading at gain 40. The search's waits are cut to two
cycles because the tables have no settling. Each case records the final code,
range, ``done`` and the clock cycles it took, and a case without ``done``
within 200 cycles counts as a failure.

The offsets make the check exact. Every decision of the search is one of two
comparisons: whether a code's reading lies below MID + HALF of its range (the
code's keep threshold), and whether |sample(c + 1) - MID| < |sample(c) - MID|
for two neighbouring codes (the pair's comparison threshold). Between two
adjacent thresholds the search therefore ends at the same code, and the
residual |offset + V(code)| is largest at one end of the interval, because it
is convex in the offset. Cases 0.01 count either side of every threshold then
find the largest residual to within 0.01 count. A pair's order can only change
where one of its two readings steps, so its thresholds are found by trying each
rounding edge of either code against the other code's reading there, which
also catches the ties where both readings clip. Only rounding edges within
32 counts of mid-scale are tried, or where a reading clips. Further out
either code of the pair leaves more than 1.9 coarse steps (32 counts against at most 16.3 a step), so the check fails
there whichever is kept, and a pair whose step is under a count (a missing
code, as under the planted field fault) would otherwise swap order at every
count of the ADC. A grid of 0.2 mV from -16 mV
to +16 mV and the two ends of the correctable range are added, so every draw
has cases beyond both ends. That comes to about 1,900 cases a draw.

============================  ==========================================================
Figure                        Meaning
============================  ==========================================================
``search_residual_lsb``       largest \|offset + V(code)\| in LSB of the range chosen (that range's span over 255 in the draw's own table), over offsets from -V_coarse(255) to -V_coarse(0)
``search_outside_failures``   cases beyond that range that did not end with ``done`` in the coarse range at code 0 (offset above it) or 255 (below it), plus any case without ``done``
``search_cases``              cases over all draws
``search_draws``              draws, 22
``search_worst_dnl_lsb``      DNL of the worst-DNL draw on this card, worse range
============================  ==========================================================

Every case's residual goes to ``search_residuals.csv`` in the run folder.
``search_model_residual`` holds the residual to 1 LSB and
``search_model_outside`` the failures to none, at every corner.

What the model leaves out
-------------------------

The model settles monotonically after a range change. The transistors first
throw the bridge voltage the wrong way by a few millivolts (``range_change``
bench), and the model does not. It also has no major-carry glitch, no noise and
no start-up, and it holds the supply and temperature of the corner at which it
was characterised, so it must be characterised again for another corner.
