Decoder
=======

The decoder (``rtl/cz_decoder.sv``) turns the code and range pins into the
gate drive of the 19 steering switch pairs and the two Kelvin sense switches.
The upper four code bits become a thermometer over the 15 unary cells of 16
units, and the lower four bits drive the binary cells of 8, 4, 2 and 1 units
directly. A selected cell steers its current to ``outp``, so its ``gp`` is low
and its ``gn`` is high. The sense switches are nfets, and the range bit drives
exactly one of them high: ``sense_c`` in the coarse range (range 0) and
``sense_f`` in the fine range (range 1).

As an example, code 53 (0x35) selects the unary cells 0 to 2 (48 units) and
the binary cells 16 and 18 (4 and 1 units). 53 units then flow into ``outp``
and the other 202 into ``outn``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``code[7:0]``
     - input
     - offset binary code, 0 steers every cell to ``outn``
   * - ``range``
     - input
     - 0 coarse, 1 fine
   * - ``gp[18:0]``
     - output
     - gate of each cell's ``outp`` switch, low when the cell is selected
   * - ``gn[18:0]``
     - output
     - gate of each cell's ``outn`` switch, the complement of ``gp``
   * - ``sense_c``, ``sense_f``
     - output
     - gates of the coarse and fine sense switches, high to close

Gate netlist
------------

The decoder has one gate netlist, the one that the OpenROAD flow routes (see
Place and route below). The macro's layout holds it, the SPICE benches
simulate it on the kit's transistors and the logic bench in Icarus, so the
assembly's LVS can match the layout with a schematic that holds the benches'
decoder. ``make decoder-netlist`` runs the flow and then
``scripts/decoder_spice.py``, which reads the routed ``6_final.v`` and
``6_final.def`` in ``build/flow/results/sky130hd/cz_decoder/base`` and writes
two files that we commit:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
     - Read by
   * - ``netlist/cz_decoder.v``
     - the routed Verilog as the flow wrote it, under a generated header
     - the ``logic`` bench
   * - ``netlist/cz_decoder.spice``
     - the same cells as a subcircuit of sky130_fd_sc_hd cells
     - every SPICE bench, as ``build/spice/cz_decoder.spice``

The build copies the SPICE file into ``build/spice``, so it needs no flow.
After any change to the RTL or to ``flow/``, the two files must be written
again with ``make decoder-netlist`` and committed.

The routed netlist holds 54 cells with 310 devices: 45 logic gates and a
buf_2 on each of the nine inputs. The flow buffers only the inputs, because a
delay buffer on every pin added some 500 devices to each SPICE run, while
with no buffers the flow wired outputs straight to input pins (``gn[15]`` to
``code[3]``), which a subcircuit cannot hold. Where the flow joins an output
to an inner net (``assign gn[15] = ...``), the SPICE file names that net after
the port. The die also holds fill and tap cells, which have no devices and
are left out of the SPICE file. Decap cells do have devices, and the script would keep
them with their pins on the rails, but the sky130hd platform places none. In
the SPICE file every instance keeps its routed name behind the ``X``, VPB and
VNB are tied to ``vdd`` and ``vss``, and a bus bit such as ``code[3]``
becomes ``code3``.

``tests/test_decoder_netlist.py`` reads ``build/flow``, which the sign-off
run's ``flow`` bench rebuilds from the RTL, and fails when it is missing. It
checks that the committed SPICE and Verilog hold exactly the routed instances
with their cell types (fill, tap and decap cells aside), and that both files
are what the script writes from the routed netlist, so a netlist that was not
written again after a change fails there.

The flow gave the same netlist on every run we tried. Four runs from clean,
one of them in a fresh clone, wrote the same ``6_final.v`` and ``6_final.def``
byte for byte, and the two GDS files that we compared hold the same geometry.

Testbench and reset test
------------------------

The ``logic`` bench runs ``logic/run.sh``, which compiles two testbenches in
Icarus (``iverilog -g2012``) and runs them. Each holds the RTL and the gate
netlist side by side. The gates are the committed routed Verilog
(``netlist/cz_decoder.v``), whose module is renamed ``cz_decoder_gate_level``
so that it can sit beside the RTL's, and they simulate with the kit's
functional cell models without delays. The script fails when a compile or a
run fails or a figure is missing.

The self-checking testbench (``logic/cz_decoder_tb.sv``) applies all 512 code
and range inputs. Its reference model fills the cells in order, 16 units to
each unary cell while the code has 16 units left and then the binary cells
from the largest down, so it shares no expression with the RTL. On both views
it checks ``gp`` and ``gn`` against the model, that every pair is known and
complementary, and that exactly one sense switch is closed and that it is the
one of the range. It prints ``failures``, the number of failed checks.

The reset test (``logic/cz_decoder_reset_tb.sv``) starts from power-up with
every input unknown and first checks that the outputs are unknown too, since a
test that sees no X could not catch one. It then reaches each of the 512 inputs
from unknown inputs and counts every output bit that is X or Z once the inputs
are known. It prints ``unknowns``, summed over the RTL and the gates.

On the routed netlist, ``signoff sim signoff/catchzero.toml logic --corner tt``
printed ``failures = 0`` and ``unknowns = 0``, with 80 of 80 outputs unknown at
power-up.

The planted fault ``thermometer_off_by_one`` compares with ``>=`` where the
thermometer needs ``>``, so every code below 240 selects one unary cell too
many. It changes the RTL and not the committed gates, so only the RTL view
fails. On a copy of the tree with the patch applied, ``logic/run.sh`` printed
``failures = 960`` (240 codes in two ranges, ``gp`` and ``gn``). The sign-off
run's own fault check applies the same patch, and its verdict is in the
README's results.

The fault ``thermometer_gate_takes_lower_bit`` patches
``build/spice/cz_decoder.spice`` alone. The a21oi that drives ``gp5`` then
reads code3 in place of code5, so unary cell 5 follows both nibbles. The logic
bench does not see it, and it is aimed at ``superposition_check`` in the
transfer bench.

Place and route
---------------

The ``flow`` bench runs ``flow/run.sh``, which takes the decoder through the
stock OpenROAD flow for sky130hd with ``flow/config.mk`` and
``flow/constraint.sdc``. Every output goes under ``build/flow``. The flow
synthesises the RTL itself and places its 54 cells on a 60 um by 50 um die,
as wide as the switch row's gate pads. ``flow/pins.tcl`` fixes every pin: the
38 gate pins on the bottom edge above their switch pads, the code and range
pins on the right edge and the sense pins on the left, where the macro's
straight wires meet them.
It repairs against the slow Liberty at -40 C and 1.60 V and the fast one at
-40 C and 1.95 V with 0.05 ns of hold margin, and takes about a minute on one
core.

The decoder has no clock. We time it from the code and range pins to the switch
gates against a virtual clock of 100 ns. AB-1 changes the code at most once per
DAC settling time (5 us), since a search waits for the bridge voltage before
its next step, and 100 ns is 2% of that. Input and output delays of 20 ns stand
for AB-1's register and route and for margin at the switches, with minimum
delays of 0. The inputs are driven by a buf_2, and each output is loaded with
20 fF for a switch gate (W 3 um, L 0.5 um) and its short route in the macro. A derate of 5% (0.95 early, 1.05 late)
applies to every cell and wire delay. With minimum delays of 0 the hold slack
is simply the shortest path through the decoder.

``flow/measure.tcl`` reads the routed database and the extracted parasitics,
and times them at four Liberty corners of the kit: ss at -40 C and 100 C with
1.60 V, and ff at -40 C and 100 C with 1.95 V. These are the nearest to the
supply ends of 1.62 V and 1.98 V. Note that 1.95 V makes the fast corner
slightly slow for hold, and 100 C is beyond the 85 C end. ``violations`` adds
the violations of the detailed routing report, the antenna violations of
``check_antennas``, unrouted signal nets and a failed placement check. The
script stops if any port has no constrained path, so that no slack comes from
fewer paths than the decoder has.

In the ``.ci/run`` at commit a61aab8 the ``flow`` bench printed 0 violations,
57.58 ns of setup slack at ss -40 C and 0.100 ns of hold slack at ff -40 C, on
the netlist with input buffers that the macro uses. The decoder's longest path
is therefore about 3 ns, 0.06% of the settling time. At 1.60 V the slow cells
are slower cold than hot (57.58 ns against 57.96 ns of setup slack at 100 C),
so the flow repairs against the cold corner. The offset search goes through
the same flow with its own clock (``doc/search.rst``).
