OTA layout
==========

The OTA of the V-to-I loop (``cz_ota``) is drawn in Magic by
``layout/cz_ota.tcl``, which reads the order of the input quad and of the
load row from ``layout/cz_ota.placement``. The transistors sit in rows on the
left, pfets above nfets. The degeneration resistors, the nulling resistor and
the 16 pF Miller capacitor follow to the right. The kit's device generator
draws every device in its own guard ring, and the script draws the wiring.
The block is 272.88 um by 100.1 um (27,315 um^2).

.. image:: cz_ota_layout.png
   :alt: cz_ota layout, bias row, input quad and load row at left, resistor fields and the MIM capacitor at right

Matching
--------

XM1 and XM2 are each cut into four pieces of W=60 nf=6, placed as a common
centroid quad in two rows:

.. code-block:: text

   dummy A B B A dummy
   dummy B A A B dummy

A is XM1 (inn, n1) and B is XM2 (inp, n2). Both centroids fall on the quad's
centre in x and in y, so a linear gradient moves both halves of the pair
alike. The load pair XM3 and XM4 is cut into six units of W=20 nf=4 each and
interdigitated in one row, mirrored about its middle, which puts both
centroids on the row's centre as well. Each row ends in a dummy whose gate,
source and drain are tied to its own ring (vdd for the pfets, vss for the
nfets). LVS merges the pieces back into one device each and drops the
dummies.

Extraction is capacitance only, so no simulation sees this order.
``tests/test_ota_placement.py`` reads the table through the script's own
reader and checks that every input and load device's centroid is within
0.01 pitch of its group's centre, and that the reader refuses a garbled
table.

Wiring
------

Every row carries its nets on horizontal metal2 buses over the fingers, with
a via1 only where a strip belongs to the bus's net. A's gates join on their
upper gate contacts and B's on their lower ones, so inn and inp never share a
bus. Vertical metal3 trunks join the rows: inn, inp and pbias on the left,
tail through the middle of the quad, and n1, n2, s1, s2, s6 and out in a
channel between the transistors and the resistors.

The resistor field holds R3, R4, R5 and R6 side by side (86 um stripes of
res_high_po_1p41). R1 is four 86.25 um stripes in series, which LVS merges
into its 345 um. The capacitor is one 2 x 2 array of 45 um plates. Its bottom
plates (metal3) are out, and its top plates (metal4) join zero along a metal4
bar below the array.

Ports
-----

Every coordinate is in um from the block's lower left corner.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Pad
   * - vdd
     - metal1 and metal2
     - rail, x 0 to 272.88, y 98.6 to 100.1
   * - vss
     - metal1 and metal2
     - rail, x 0 to 272.88, y 0 to 1.5
   * - inp
     - metal3
     - x 0 to 3.25, y 21.725 to 22.725
   * - inn
     - metal3
     - x 0 to 2.25, y 44.655 to 45.655
   * - out
     - metal3
     - x 271.88 to 272.88, y 74.4 to 75.6
   * - nbias
     - metal2
     - x 0 to 1, y 9.775 to 10.775

Metal4 is used only over the capacitor and for the zero bar below it.

Offset
------

``benches/ota_offset.sp`` holds inp at 0.1 V and lets a bounded bench loop
drive inn until out sits at 0.82 V. The follower's gate was found between
0.532 V (fine range, ff_hot) and 1.115 V (coarse range, ss_cold) across the
five corners, and moving the held output over that span changes the offset
by less than 0.03 mV at tt. nbias comes from vref through the same six
res_high_po_0p35 stripes and nfet diode that cz_vi uses.

.. list-table::
   :header-rows: 1

   * - Case
     - Offset (mV)
   * - tt, worst of 20 samples
     - 0.788
   * - tt, rms of 20 samples
     - 0.310
   * - nominal, worst of five corners (ff_hot)
     - 0.015

The row ``ota_offset_mv`` holds the offset at 1.5 mV or less.
