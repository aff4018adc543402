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

Yosys maps the RTL to 43 sky130_fd_sc_hd cells (``scripts/synth_decoder.tcl``),
and ``scripts/decoder_spice.py`` writes that netlist as the SPICE subcircuit
that every bench of the whole DAC simulates on the kit's transistors.

Testbench and reset test
------------------------

The ``logic`` bench runs ``logic/run.sh``, which compiles two testbenches in
Icarus (``iverilog -g2012``) and runs them. Each holds the RTL and the gate
netlist side by side. The gates are written as Verilog from the same Yosys
netlist (``build/synth/cz_decoder.json``) that the SPICE subcircuit comes from,
and simulate with the kit's functional cell models without delays. The script
refuses a netlist older than the RTL, because the gates would then not be the
ones that the SPICE benches simulate. It fails when a compile or a run fails or
a figure is missing.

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

At commit 49c19bc, ``signoff sim signoff/catchzero.toml logic --corner tt``
printed ``failures = 0`` and ``unknowns = 0``, with 80 of 80 outputs unknown at
power-up.

The planted fault ``thermometer_off_by_one`` compares with ``>=`` where the
thermometer needs ``>``, so every code below 240 selects one unary cell too
many. The testbench then prints ``failures = 1920`` (240 codes in two ranges,
on both views, ``gp`` and ``gn``), as ``logic/run.sh`` printed on a copy of
commit f9580a2 with the patch applied, after
``make -B build/spice/cz_decoder.spice``. The sign-off run's own fault check
applies the same patch, and its verdict is in the README's results.

Place and route
---------------

The ``flow`` bench runs ``flow/run.sh``, which takes the decoder through the
stock OpenROAD flow for sky130hd with ``flow/config.mk`` and
``flow/constraint.sdc``. Every output goes under ``build/flow``. The flow
synthesises the RTL itself, into 49 cells on a 50 um by 50 um die, so the
routed netlist is its own and not the 43 cells that the SPICE benches simulate.
It repairs against the slow Liberty at -40 C and 1.60 V and the fast one at
-40 C and 1.95 V with 0.05 ns of hold margin, and takes about a minute on one
core.

The decoder has no clock. We time it from the code and range pins to the switch
gates against a virtual clock of 100 ns. AB-1 changes the code at most once per
DAC settling time (5 us), since a search waits for the bridge voltage before
its next step, and 100 ns is 2% of that. Input and output delays of 20 ns stand
for AB-1's register and route and for margin at the switches, with minimum
delays of 0. The inputs are driven by a buf_2, and each output is loaded with
50 fF for a switch gate and its route. A derate of 5% (0.95 early, 1.05 late)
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

At commit 2eb8c9d, ``signoff sim signoff/catchzero.toml flow --corner tt``
printed 0 violations, 57.02 ns of setup slack at ss -40 C and 0.408 ns of hold
slack at ff -40 C. The decoder's longest path is therefore about 3 ns, 0.06% of
the settling time. At 1.60 V the slow cells are slower cold than hot
(57.02 ns against 57.53 ns of setup slack at 100 C), so the flow repairs against
the cold corner.
