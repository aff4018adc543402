Current-cell field layout
=========================

The current-cell field (``cz_array``) is drawn in Magic by
``layout/cz_array.tcl``, which reads the owner of every unit site from
``layout/cz_array.placement``. The core holds 384 units in 16 rows and 24
columns: 255 cell units, the 128 reference units of the mirror input and one
spare. A unit is a series stack of two pfet_01v8 (W 1.25 um, L 16 um each, the
width one variable ``unit_w`` in the script), both gates on pbias: a
source-side device from vdd to an inner node and a drain-side device from that
node to the cell's drain. The kit's combined models bin pfet_01v8 only up to
L 20 um, so the long unit is two devices, each with its own poly gate, and it
extracts as two devices of L 16 um. A ring of 84 dummy stacks surrounds the
core, and the 19 cell cascodes and 8 reference cascodes sit at the right edge.
The kit's device generator draws every transistor, and the script draws the
wiring. The field is 99.75 um by 619.04 um, 61,749 um^2.

.. image:: cz_array_layout.png
   :alt: cz_array layout, core with dummy ring at left, collectors and cascodes at right

Placement
---------

The core is cut into 16 tiles of 4 rows by 6 columns. Every tile holds one unit
of each of the 15 unary cells (0 to 14), 8 reference units and one site for a
binary cell or the spare. The upper eight tiles repeat one pattern, and the
lower eight repeat it turned by 180 degrees. A site at (row, column) therefore
has the same owner as its mirror site at (15 - row, 23 - column), and the
centroid of every unary cell and of the reference falls on the core centre, so
linear gradients cancel in every cell current and in the ratio to the
reference.

The binary cells sit in mirrored tile pairs. Cell 15 (8 units) takes the eight
tiles of the top and bottom tile rows, cell 16 (4 units) the four side tiles of
the middle tile rows, and cell 17 (2 units) one pair of centre tiles. Cell 18
has a single unit, so it faces the spare across the core centre in the other
pair of centre tiles. In those tiles the binary site is the corner that faces
the core centre, which keeps cell 18 half a pitch off centre in each direction.

Extraction is capacitance only and SPICE mismatch has no position, so no
simulation sees the placement. ``tests/test_placement.py`` checks the table
instead: the counts, one unit of each unary cell and 8 reference units in every
tile, the point symmetry and the centroids. Run it with ``-s`` to print the
binary offsets.

.. list-table::
   :header-rows: 1

   * - Owner
     - Centroid offset from the core centre (row, column pitches)
   * - cells 0 to 14, reference
     - 0, 0 (the test allows 0.01)
   * - cells 15, 16, 17
     - 0, 0
   * - cell 18
     - +0.5, -0.5

Units are turned so that L runs up the rows, and the two devices of a stack sit
end to end in one column, their diffusions 0.3 um apart. That makes a row
34.28 um tall (two device lengths, the gap and the vdd rail or the drain gap)
and a column 2.25 um wide (the diffusion and 1 um for the gate strip and the
spacing to the next unit). Source and drain alternate from row to row, and a
site and its mirror site sit in rows of opposite direction, so every unary cell
has 8 units conducting up and 8 conducting down.

Wiring
------

Each unit has a source strip at one end and a drain strip at the other. We put
the sources of rows 0 and 1 (counting the bottom ring row as 0), 2 and 3, and
so on, face to face, and a metal1 vdd rail between them joins both rows. The
drains of the other row pairs face each other with nothing between them.

Inside a unit, a metal1 strap across the gap between the two devices joins the
source-side device's drain strip to the drain-side device's source strip. That
is the inner node, which stays inside the unit and has no track. Beside the
strap, a short metal1 link joins the two gate strips.

Every core row carries 21 metal2 lines over the gates of its drain-side devices
at a 0.6 um pitch: one drain track for each of the 19 cells and one for dref,
with pbias in the middle. The drain-side device is the lower one in even rows
and the upper one in odd rows, so the tracks move with it, and no drain stub
crosses the inner strap. A unit reaches its own drain track through a metal1
stub from its drain strip and one via, and its gates reach the pbias line
through one via on the drain-side gate strip. Every track runs over the whole
row, so each drain net picks up the same wiring in every row. At the right
edge, one vertical metal3 collector for each drain net picks up its 16 tracks
and feeds its cascodes through a metal4 link.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer and route
   * - vdd
     - metal1 rails between source-facing rows, metal1 over six n-tap columns
   * - pbias
     - metal2 line along each core row, metal3 spine at the left edge
   * - drain0 to drain18, dref
     - metal2 tracks along each core row, metal3 collectors at the right
   * - cascode sources
     - metal4 links from the collectors
   * - pcas, in
     - metal3 spines right of the cascodes
   * - c0 to c18
     - metal2 lines ending at the right edge

No poly or metal runs from one site to the next, apart from vdd and the metal2
lines that pass over without a via. A dummy therefore never picks up pbias or a
drain (finding 18 of the design review). Each dummy stack and the spare have
their drain, inner node and source strapped together and both gates tied to
them, all on vdd, so each of their two devices has every terminal on vdd, as
the schematic's Mdummy_source and Mdummy_drain have.

The n-tap columns sit outside each ring column and in a gap widened by 1.2 um
between tile columns, because Magic's full rules require every p-diffusion to
lie within 15 um of a tap (LU.3). The widened gaps are placed symmetrically, so
they keep the point symmetry of the core. One more tap column sits between the
collectors and the cascodes.

Ports
-----

Every port is labelled on metal in the top cell, in the schematic's order.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vdd
     - metal1
     - left edge
   * - pbias
     - metal3
     - left edge
   * - pcas
     - metal3
     - right of the cascodes
   * - in
     - metal3
     - right of the reference cascodes
   * - c0 to c18
     - metal2
     - right edge

The inner nets drain0 to drain18 and dref are labelled on their collectors,
because benches probe them and only nets labelled in the top cell can be
probed under a layout fault.

Building and checking
---------------------

``make build/layout/cz_array.mag`` writes the field, its generated device
cells and ``cz_array.gds`` in about a second (``make layout`` draws every
block). The drawing procedures that the three block scripts share are in
``layout/draw.tcl``. ``make doc/cz_array_layout.png`` renders the GDS with
KLayout. ``signoff run signoff/cz_array.toml
--only drc,lvs,pex,faults`` checks the layout, and ``signoff extract
signoff/cz_array.toml cz_array`` writes ``build/extracted/cz_array.spice``.

The fault ``tests/faults/unit_on_neighbour_track.patch`` moves the drain via of
one unit of cell 5 onto the drain4 track, which LVS must catch as cell 4 one
unit wide and cell 5 one unit short. The last run's DRC, LVS and fault
verdicts, the area and the wiring capacitance are in the README's results,
which ``make results`` writes.
