Steering switch layout
======================

The steering switches (``cz_steer``) are drawn in Magic by
``layout/cz_steer.tcl``. The block holds the 19 switch pairs of the DAC in one
row, cell 0 at the left and cell 18 at the right, with a dummy pair at each
end. Every switch is a pfet_01v8_lvt of W 3 um and L 0.5 um drawn by the kit's
device generator, and the script draws the wiring. The block is 59.2 um wide
and 8.7 um tall, 515 um² (``cz_steer.area_um2``).

.. image:: cz_steer_layout.png
   :alt: cz_steer layout, gate lines up to the decoder, outp and outn rails and c lines down to the field

Row
---

A pair is Mpos followed by Mneg, with their sources facing each other, at a
pitch of 1.4 um a switch and 2.8 um a pair. The two source strips are joined on
metal1 just below the diffusion, and one metal1 line takes c<k> down to the
bottom edge, which faces the current-cell field. Every gate is contacted at the
top and reaches the top edge, which faces the decoder, on a metal2 line of its
own. Gate lines therefore never cross the output rails, which keeps the
gate-to-output coupling down to what the device itself brings.

The outp and outn rails are two metal2 lines 0.5 um wide that run the whole
length of the row below the switches, outp above outn. Each Mpos drain strip
drops to the outp rail through one via, and each Mneg drain strip passes under
the outp rail to reach outn. The c<k> lines cross both rails on metal1.

An n-tap strip on vdd runs along the top of the row under the gate lines, and
one n-well covers the switches and the tap. The dummy pairs have source, drain
and gate joined by one metal1 plate that reaches the tap strip, so they sit on
vdd and LVS drops them as shorted devices.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
   * - vdd
     - metal1 tap strip along the top of the row
   * - outp, outn
     - metal2 rails along the bottom of the row, labelled at the left end
   * - c0 to c18
     - metal1, bottom edge, at the middle of each pair
   * - gp0 to gp18, gn0 to gn18
     - metal2, top edge, above each gate

The labels are ports in the order of the schematic symbol. The schematic no
longer carries the estimated 0.3 pF wire loads on outp and outn, because the
extracted netlist now brings the block's own wiring.

Injected charge
---------------

The block's own row, ``steer_charge_fc``, is the charge that one unary pair
injects into the bridge at a gate edge. The testbench (``steer_charge``) feeds
every cell with its coarse current of 20 nA a unit, and cell 7 gets an
ideal source of 16 units behind a copy of its cascode (W 8 um, L 0.5 um, two
fingers) with the mirror's cascode bias branch, so its switch sources see a
realistic node. The other 18 pairs are held with cells 0 to 6, 15 and 16 on outp,
so the code steps between 124 and 140. Each output sees the four 5 kOhm bridge arms and 5 pF of PGA
input. Cell 7's gates are driven as the decoder drives them, gp7 by a
sky130_fd_sc_hd__clkinv_1 and gn7 by a sky130_fd_sc_hd__buf_1 from one input
with a 100 ps edge through 1 kOhm.

The currents out of the outp and outn pins are read through 0 V sources. We
integrate their difference from 2 ns before the edge to 100 ns after it and
subtract the ideal step of the steered current, which switches at the midpoint
of the gp and gn crossings between the steady differences measured before and
after. The figure is the larger magnitude of the two edge directions. Most of
the charge arrives within 0.5 ns as gate overlap feedthrough. A tail of about
0.35 fC follows while the bridge nodes move to their new level with a time
constant of 12.5 ns, because the switch and rail capacitance on outp and outn
and on the static cells' sources keeps taking charge until then. The integral is
flat to 0.01 fC from 50 ns on, so the 100 ns window (eight time constants) holds
all of it. The deck runs with reltol 1e-6, because the default leaves the 2.5 uA
in each sense source a few nanoamperes of error, which integrates to tenths of a
femtocoulomb over the window.

The turn-on edge (cell 7 to outp) gives a negative charge and the turn-off
edge a positive one of nearly the same size. The limit is 1.2 times the largest
schematic figure, 6.047 fC at ff_hot, so 7.25 fC at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (fC)
     - Extracted (fC)
   * - tt
     - 2.794
     - 3.279
   * - ss_cold
     - 0.476
     - 0.913
   * - ss_hot
     - 2.251
     - 2.702
   * - ff_cold
     - 3.304
     - 3.829
   * - ff_hot
     - 6.047
     - 6.573

Extraction adds 0.44 to 0.53 fC at every corner. Most of it is the coupling
between each gate and the metal1 drain strip of its own switch (0.11 fF for Mneg
and 0.125 fF for Mpos), which lies inside the kit's generated device, so moving
the gate vias further away did not change it. The schematic figure is
smallest at ss_cold, where the same added charge nearly doubles it, but it
stays far below the limit.

The figures come from these commands, on the tree that became commit
8949a41, and ``.ci/run`` at commit cd8b0ba gave the same extracted figures:

.. code-block:: sh

   make build/spice/cz_steer.spice build/layout/cz_steer.mag
   signoff sim signoff/cz_steer.toml steer_charge --corner NAME --schematic
   signoff sim signoff/cz_steer.toml steer_charge --corner NAME
   signoff run -j 1 signoff/cz_steer.toml

The last one ends with SIGNOFF PASS: no DRC error in the KLayout deck or in
Magic's full rules, LVS matching 38 devices and 60 ports, and the row met at
the five corners on the extracted block.
