V-to-I converter layout
=======================

The V-to-I converter (``cz_vi``) is drawn in Magic by ``layout/cz_vi.tcl``,
which reads the order of the resistor stripes from ``layout/cz_vi.placement``.
The block is a field of 34 res_high_po_1p41 stripes side by side, all
85.35 um long at a 1.89 um pitch, with the follower and the two sense switches
above it and the bias resistor with its diode on the right. The kit's device
generator draws every device, and the script draws the wiring.

.. image:: cz_vi_layout.png
   :alt: cz_vi layout, stripe field in the middle, follower and sense switches above, bias resistor at right

Stripe order
------------

Each string segment (R1 to R4, t4 down to vss) and each of the twelve divider
units (R5 to R16, vref down to vss) is split into two series halves, so every
stripe has the same length and the same end contacts. The string takes the
middle eight stripes as R1 R2 R3 R4 R4 R3 R2 R1. The divider halves sit six
and six on both sides, mirrored about the centre, and a dummy stripe closes
each end:

.. code-block:: text

   dummy R16 ... R6 R5  R1 R2 R3 R4 R4 R3 R2 R1  R5 R6 ... R16 dummy

Every segment and every divider unit therefore has one half at some distance
left of the centre and the other half at the same distance right of it. Its
centroid lies on the string's centre, so a linear gradient of sheet
resistance or width changes every unit by the same amount and the coarse to
fine ratio (one segment against four) and the 11:1 divider do not move. The
dummies give the outer divider stripes the same neighbours as the inner ones.
Their both ends and their body are on vss, which LVS drops as shorted dummies.

Extraction is capacitance only and SPICE mismatch has no position, so no
simulation sees this order. ``tests/test_vi_placement.py`` reads the same
table as the script and checks the stripe counts, the string in the middle,
the centroid of each segment, of the divider and of each divider unit (within
0.01 pitch of the centre), and that the script's reader and its own parser
refuse a garbled table.

Halves in the schematic
-----------------------

The kit's model puts one end resistance of 254.77 Ohm in each device besides
230.05 Ohm per um of body. Two halves of 85.9 um would add one more end and
lower the reference current by about 0.6%, so the halves are 85.35 um long,
which keeps a segment at 39.78 kOhm. The schematic carries the same halves
(R1A and R1B up to R16A and R16B, joined at r1m to r16m), so LVS compares
like with like and the schematic and extracted netlists have the same
resistance. The bias resistor is six straight res_high_po_0p35 stripes of
81.22 um (R17A to R17F), whose body and six ends equal one 490 um device
within 0.01%.

Wiring
------

A string segment has both its terminals at the top of the field and its two
halves joined at the bottom, and a divider unit the other way round. Each
stripe end reaches its net through a vertical metal1 stub and one via to a
horizontal metal2 track above or below the field, 19 tracks at the top and
17 at the bottom at a 0.7 um pitch. Every join and every node spans the
field, so the divider halves and the segments see alike wiring on both sides.

The Kelvin taps are separate wires from the contact pads at the ends of the
sensed segments. The top pad of R1A (t4) carries two stubs side by side: the
left one goes to the t4 track that the follower's source drives, the right one
to the t4_sense track and the fine-range switch M3. The top pad of R4A (t1)
has the t1 force track from R3B on one stub and the t1_sense track to the
coarse-range switch M2 on the other. The sense wires carry no DC current, so
the OTA sees the voltage at the segment ends and no drop in the force wires.

The follower M1 (four fingers of 5 um) and the switches M2 and M3 sit above
the top tracks in their own guard rings. Their taps reach the tracks through
metal3 drops. The bias resistor and the nbias diode M4 are placed apart on
the right, vref reaching the bias resistor along the bottom vref track.

The stripe field and every device have a p-tap guard ring from the
generator. Two metal1 vss rails over the field's guard ring sides join the
rings, the dummies, the string's vss end and the divider's vss end.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer and route
   * - t4, t3, t2, t1, vss of the string
     - metal2 tracks above the field
   * - r1m to r4m (segment joins)
     - metal2 tracks below the field
   * - vref, d1 to d10, vset, vss of the divider
     - metal2 tracks below the field
   * - r5m to r16m (divider joins)
     - metal2 tracks above the field
   * - t4_sense, t1_sense
     - metal1 stubs of their own, metal2 tracks, metal3 drops to M3 and M2
   * - vss
     - metal1 rails at both sides of the field, guard rings

Ports
-----

Every port is labelled on metal in the top cell, in the schematic's order.
The inner nets t4 and t1 are labelled too, because benches probe t4.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vdd
     - metal2
     - a pad left of the follower, with no device on it (the block draws no current from vdd)
   * - vss
     - metal1
     - left rail
   * - vref
     - metal2
     - bottom vref track, at the bias resistor
   * - nbias
     - metal1
     - above the diode
   * - vset
     - metal2
     - bottom vset track
   * - vsense
     - metal2
     - strap between the switches
   * - gate, sense_c, sense_f
     - metal1
     - above the follower and the switches
   * - in
     - metal3
     - above the follower

Building and checking
---------------------

``make build/layout/cz_vi.mag`` writes the layout, its generated device cells
and ``cz_vi.gds`` into ``build/layout`` in under a second, and
``make doc/cz_vi_layout.png`` renders the picture. ``signoff extract
signoff/cz_vi.toml`` writes ``build/extracted/cz_vi.spice``.

Results
-------

``signoff run signoff/cz_vi.toml``, run by ``.ci/run`` at commit cd8b0ba,
signs the block off with zero DRC errors
in Magic's rules and the kit's KLayout deck, an LVS match of 42 devices and 10
ports, an area of 10236 um^2 (``cz_vi.area_um2``) and 202 fF of extracted
wiring. The estimated wire loads are gone from the schematic. Inside the
block the extraction gives less than they did (5 fF on gate against 20 fF,
11 fF on t4 against 20 fF, 13 fF on vset against 30 fF).

The block's own row, ``vi_ratio``, runs ``benches/vi_ratio.sp``. It holds the
extracted block with the OTA's schematic closing the loop, vref through
1 kOhm and the sense gates driven through 1 kOhm. The block's output, the
mirror input node, is loaded as in the DAC, by the schematics of the field's
128 reference units with their cascodes and of the mirror's active input (the
native follower to pbias with its sink and compensation, and the cascode
bias). The field's cell outputs go through the steering switches, set to code
0, into the bridge's four 5 kOhm arms. A 0 V source between the field and the
block carries the reference current, and the bench takes the coarse and fine
currents from two operating points and prints their ratio.

Until commit 6b9e95d the bench held the mirror input node at vdd - 0.6 V with
an ideal source instead (finding 38 of the design review). The table gives
both, the held node from ``.ci/run`` at commit cd8b0ba and the loaded node
from ``signoff run -j 2 signoff/cz_vi.toml`` at commit 6b9e95d, the second
with the field's unit as a stack of two 1.25/16 devices.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Node held at vdd - 0.6 V
     - Node loaded by the mirror input
   * - vi_ratio_corners, five corners, nominal
     - 3.98 to 4.02
     - 3.99905 (ss_hot) to 3.99927 (ff_cold)
     - 3.99903 (ff_hot) to 3.99931 (ff_cold)
   * - vi_ratio, 20 samples at tt
     - 3.98 to 4.02
     - 3.98868 to 4.00663, sigma 0.11%
     - 3.98868 to 4.00663, sigma 0.11%

The ratio hardly moves, because the follower's current does not follow its
drain voltage while it stays saturated. The nominal ratio sits 0.02% low
because the OTA's finite gain leaves about 18 uV on the coarse tap's 0.1 V.
The coarse current is 2.50 uA at tt and runs from 2.11 uA (ff_hot) to
3.04 uA (ss_cold).

What the load does change is the follower's headroom. The mirror input sits
at pbias plus the native follower's gate-source voltage, which is lower in the
coarse range, where the reference units carry four times the current, and
lowest at ss_cold. The bench prints it (``in_coarse_v``, ``in_fine_v``) with
the follower's drain-source voltage (``vds_follower_coarse_mv``,
``vds_follower_fine_mv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mirror input, coarse (V)
     - Mirror input, fine (V)
     - Follower drain-source, coarse (mV)
   * - tt
     - 1.054
     - 1.177
     - 656
   * - ss_cold
     - 0.800
     - 0.906
     - 401
   * - ss_hot
     - 0.997
     - 1.139
     - 598
   * - ff_cold
     - 1.108
     - 1.208
     - 709
   * - ff_hot
     - 1.294
     - 1.430
     - 895

With the node held at vdd - 0.6 V the follower kept about 620 mV at ss_cold,
so the old bench overstated that margin by about 220 mV.

Noise with the extracted block
------------------------------

The poly resistors of the extracted block must still make noise, since the
sensed segment and the divider are two of the largest lines of the noise
budget. ``signoff sim signoff/catchzero.toml noise`` ran at tt and
ss_cold on the tree that became commit 8779b0e, once before cz_vi's layout
key was added to the main configuration,
which simulates its schematic, and again after it, which simulates the
extracted block.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (uV rms)
     - cz_vi extracted (uV rms)
   * - tt
     - 0.74747
     - 0.74729
   * - tt, 85 C
     - 0.78656
     - 0.78638
   * - ss_cold
     - 0.76354
     - 0.76333
   * - ss_cold, 85 C
     - 0.86694
     - 0.86672

Both runs have cz_array and cz_steer extracted. The figure moves by 0.03%,
where silent string and divider resistors would take it down to about
0.6 uV. A separate .noise run of the block alone, outside CI, gave
24.6 nV/rtHz at vset from both netlists, which is the thermal noise of the
divider's 36 kOhm Thevenin resistance.
