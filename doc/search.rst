Offset search
=============

Flow
----

The ``search_flow`` bench runs ``flow/run.sh cz_search``, which takes the
search through the same stock OpenROAD flow for sky130hd as the decoder, with
``flow/cz_search.mk`` and ``flow/cz_search.sdc``, and puts every output under
``build/flow_cz_search``. The search sits in AB-1's logic and not in the DAC's
macro, so the flow sizes the die from a core utilization of 40% and places
the pins itself. It repairs against the slow Liberty at -40 C and 1.60 V and
the fast one at -40 C and 1.95 V with 0.05 ns of hold margin.

The search is timed on AB-1's clock ``clk`` of 1000 ns. Its inputs come from
AB-1's registers on the same clock and its outputs go to the decoder and to an
AB-1 register, so every port other than ``clk`` gets a maximum delay of a fifth
of the period and a minimum delay of 0. The decoder's delay and the DAC's
settling need no budget here, because the search waits them out in whole
cycles. The port delays count from the mean clock arrival at the search's
registers, which is where AB-1's own registers on the same tree are clocked.
That point exists only once the clock tree is built, so the flow's repair after
the tree is replaced by ``flow/cz_search_cts.tcl``, which reads the
constraints again first. ``rst_n`` is asserted at any time, but AB-1 releases
it from a register on ``clk``, so it has the same delays and its release is
timed by the recovery and removal checks. Drive, load and the 5% derate are
the decoder's.

``flow/measure.tcl`` times the routed search at the same four Liberty corners
as the decoder and counts the same violations. It stops if an input or output
other than ``clk`` has no constrained path or if a register has no clock. The
setup figure includes recovery and the hold figure includes removal. From
``signoff sim signoff/catchzero.toml search_flow --corner tt`` at commit
b957065:

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - ss, -40 C, 1.60 V
     - 787.12
     - 0.437
   * - ss, 100 C, 1.60 V
     - 788.86
     - 0.581
   * - ff, -40 C, 1.95 V
     - 796.70
     - 0.235
   * - ff, 100 C, 1.95 V
     - 796.69
     - 0.238

The routing had 0 violations. The worst setup path runs from ``sample`` into
``result`` and takes about 12 ns at the slow cold corner, so the clock could be
far faster than 1 MHz. The worst hold path runs
from ``sample[8]`` into ``last[8]`` at the fast cold corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, fill and tap cells aside
     - 436
   * - Registers (dfrtp_1 and one dfstp_1 for ``code[7]``)
     - 46
   * - Port buffers, clock tree and repair buffers among them
     - 25, 8, 14
   * - Die
     - 97.5 um by 97.5 um, 9513 um²
   * - Cell area, fill and tap cells included
     - 8763 um²
   * - Flow and measurement on one core
     - about 140 s of processor time

``make search-netlist`` runs the flow and writes its final ``6_final.v`` to
``netlist/cz_search.v`` under a generated header. The logic bench simulates
that file in Icarus with the kit's cell models, and the transistor search
bench runs it in ngspice through d_cosim. It holds only the 436 logic cells,
because the flow writes its final Verilog without the fill and tap cells of
the DEF (the sky130hd platform places no decap cells). The kit's Verilog
models do define the fill, tap and decap cells, so a netlist that held them
would still compile. ``tests/test_search_netlist.py`` checks that the
committed file holds exactly the routed instances with their cell types and
that it is what the script writes from the routed netlist, and fails when
``build/flow_cz_search`` is missing. After any change to the RTL or to the
search's flow files the netlist must be written again and committed.

Two runs from clean wrote the same ``6_final.v`` and ``6_final.def`` byte for
byte and the same figures. Their GDS files differ only in the time stamps of
the library and of its cells.
