Offset search
=============

AB-1 has to find the DAC's code at start-up from its own ADC, which reads the
PGA output with the bridge at rest. ``cz_search`` (``rtl/cz_search.sv``) does
that in AB-1's digital domain. It is a successive approximation over the code,
first in the coarse range and then, where the offset is small enough, in the
fine range, and it ends with ``done`` and the code held.

The ADC's mid-scale, 2048, is where the PGA output sits with the offset
cancelled. An ADC count is 1.2 V / 4096 / 40 = 7.324 uV at the bridge, so a
coarse step (about 100 uV) is some 14 counts and a fine step (25 uV) about 3.4.
The DAC's voltage rises with the code, so a reading above mid-scale means the
code is too high.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - AB-1's 1 MHz clock
   * - ``rst_n``
     - input
     - asynchronous reset, active low; code 128, coarse range, ``done`` low
   * - ``start``
     - input
     - starts a search; while it is high the search stays at its first step
   * - ``sample[11:0]``
     - input
     - the ADC's reading of the PGA output
   * - ``sample_valid``
     - input
     - high in a cycle whose reading is new
   * - ``code[7:0]``, ``range``
     - output
     - to the DAC's pins
   * - ``done``
     - output
     - high from the end of a search until the next start

Operation
---------

Each range runs eight trials from the top bit down. A trial sets the bit under
trial, waits, reads the ADC and keeps the bit if the reading lies below
mid-scale plus half a step of the present range (``HALF_COARSE`` 7 counts,
``HALF_FINE`` 2 counts). Comparing with mid-scale alone would truncate and
leave up to a whole step, so we round instead. The half step is a fixed count,
though, and a step's size moves by about 20% over the corners, so the search
then reads the code next to its result and keeps whichever of the two lies
nearer mid-scale. The last trial has already read one of them, so this takes a
single extra reading. With every bit kept there is no code above 255 and
nothing is compared. The residual is then at most half a count more than
the larger of half the actual step and the half step in counts. Where a step
is small, as at ss_hot and ff_hot (about 11 counts coarse), the SAR can end
on a code just under the half step above mid-scale, so the search at -10 mV
leaves 0.55 coarse LSB at ss_hot.

If the coarse code lies from 97 to 158 (``FINE_LOW``, ``FINE_HIGH``), the fine
range's half span of 31.9 coarse steps still reaches the offset with a coarse
step to spare, and the search starts over in the fine range at code 128.
Otherwise it stops in the coarse range. An offset beyond the coarse range ends
at code 0 or 255.

Timing
------

The waits are parameters in clock cycles. A reading is taken at the first
clock edge with ``sample_valid`` high once the wait has passed.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Cycles
     - Sized from
   * - ``WAIT_COARSE``
     - 6
     - the 5 us settling limit, plus 1 us because the ADC's reading is up to
       one conversion older than its ``sample_valid``
   * - ``WAIT_FINE``
     - 6
     - as coarse; the fine range settles to half an LSB in about 0.16 us at
       the slowest corner, but a large fine step leaves a tail of about
       0.5 LSB at 0.45 us
   * - ``WAIT_RANGE``
     - 21
     - the 20 us limit of the range-change settling row (19.4 us at ff_hot),
       plus 1 us; a start from the fine range is a range change too

Each range takes nine readings. With a new reading every other cycle, as in
the transistor benches, a search that stays in the coarse range takes 54
cycles (54 us at 1 MHz) and one that goes on into the fine range 124 cycles.

.. code-block:: text

   start  _/‾\____________________________________________________________
   code   128 |6| t2 |6| t3 ... t8 |6| c+1 |6|  128 |21| t2 |6| ... f |
   range  coarse ........................... | fine ....................
   done   ________________________________________________________/‾‾‾‾‾

On transistors
--------------

The ``search_fine`` and ``search_coarse`` benches run the whole DAC on
transistors at every corner, with the drawn blocks extracted, and the search's
routed gates with AB-1's clock, reset, start and ADC strobe in Icarus inside
ngspice (``d_cosim``, ``benches/search_bench.v``). The bridge offset is an
unbalanced lower arm on the ``outp`` side, +2.2 mV, which ends in the fine
range, and -10 mV, which stays coarse. AB-1's PGA and ADC are bench sources
that quantise the bridge voltage to 7.324 uV counts. The code and range reach
the DAC's pins through 1 kOhm with 2 ns edges. The residual is the bridge
voltage 3 us to 5 us after ``done`` in LSB of the range held, with the step
taken from the held code's own voltage, V(code) / (code - 127.5).

The datasheet's section on the offset search gives both benches' figures at
every corner from the last sign-off run, with a plot of the bridge voltage
and the code over both searches at tt. Every run takes 124 cycles at
+2.2 mV and 54 at -10 mV, with a reading every other cycle. A run of the fine
bench takes about 30 s of ngspice time and one of the coarse bench about 18 s.

Logic checks
------------

The ``search_logic`` bench runs ``logic/run.sh cz_search``, which compiles a
self-checking testbench and a reset test in Icarus (``iverilog -g2012``) and
runs them. The same script without an argument runs the decoder's. Each
testbench holds the RTL and the gate netlist side by side. The gates are the
committed routed Verilog (``netlist/cz_search.v``), renamed
``cz_search_gate_level``, simulated with the kit's functional cell models
without delays. The script fails when the netlist is missing, a compile or a
run fails, or a figure is not printed.

The testbench (``logic/cz_search_tb.sv``) carries its own model of the search,
written in terms of codes. Each trial reads the code with the bit under trial
set and keeps the bit when the sample is below 2048 plus the half step (7
counts coarse, 2 fine). After bit 0 the model reads whichever of the result R
and R + 1 the last trial did not, and keeps the code whose reading lies
nearer 2048, with a tie keeping R. With every bit kept there is no code above
255, so nothing is compared. A coarse result from 97 to 158 starts the fine
range at code 128, and any other result ends the search with ``done``.

The model also keeps the timing. A reading is due 6 cycles after its code was
applied in either range, and 21 cycles after the range changed, which
includes the change back to coarse when a start comes during or after a fine
search. It is taken at the first rising edge from then on with
``sample_valid`` high. The bench compares ``code``, ``range`` and ``done`` of
both views with the model at every cycle, so a reading taken early or late,
a wrong code, or an output that moves while ``done`` is held is a failure.
Until a reading is due, and whenever ``sample_valid`` is low, the sample lies
on the far side of the threshold, so that an early reading also changes the
result.

Most cases give the readings of each range as a list. The model counts what
it has seen, and every case in the table that was never reached counts as a
failure, so a change to the stimulus cannot leave a hole unnoticed.

.. list-table::
   :header-rows: 1

   * - Case
     - Covered
   * - coarse patterns
     - all 256 keep and drop patterns, each with the code beside the result
       read nearer, equal and farther than the last trial (768 searches)
   * - fine patterns
     - all 256 with each comparison, after coarse results from 97 to 157
   * - sample values
     - at every trial of both ranges 0, 2047, 2048, 2049, 2050, 2054, 2055
       and 4095 (the half-step boundaries of both ranges) and other values
       on both sides
   * - fine window
     - coarse results 96, 97, 158 and 159
   * - code ends
     - 0, 255 after a comparison and 255 with every bit kept, in each range
   * - ``sample_valid``
     - always high, low for 1, 2, 3, 5, 8, 13 or 40 cycles where a reading
       is due, random, and high on one edge in 2 to 6
   * - new start
     - during the wait and on the due edge of the first, fifth and last
       reading of both ranges, within the 21-cycle range wait, and with
       ``start`` held for 2 or 3 cycles
   * - hold
     - 1 to 4 cycles after ``done`` with random samples
   * - DAC sweep
     - 2000 bridge offsets from -16 mV to +16 mV in steps of 16.008 uV

The sweep reads a straight-line DAC, V(code) = (code - 127.5) times 100 uV
coarse or 25 uV fine, and the sample is 2048 plus the bridge voltage in
7.324 uV counts, rounded and clipped to 0 to 4095. Within plus and minus
12.75 mV the residual must be at most one step of the range chosen. Beyond
that the search must end in the coarse range with ``done``, at code 0 for a
positive offset and 255 for a negative one. The testbench prints
``failures``, the number of failed checks, and the first 20 of them.

The reset test (``logic/cz_search_reset_tb.sv``) starts with every input
unknown and stops with an error unless some output is unknown too, since a
test that sees no X could not catch one. It then asserts ``rst_n`` with the
other inputs still unknown, makes them known, releases the reset and runs a
search at +2.2 mV, which ends in the fine range, and one at -10 mV, which
ends in the coarse range. It prints ``unknowns``, every output bit of either
view that is X or Z at any check from the reset on.

On the committed routed netlist (commit 302d473) ``logic/run.sh cz_search``
printed ``failures = 0`` and ``unknowns = 0``, with 20 of 20 outputs unknown at
power-up, and a largest residual in the sweep of 0.56 fine steps at
-3.002 mV. It took 16 s of processor time, most of it in the testbench's
385,000 cycles.

The planted fault ``search_truncates`` keeps a trial bit when the sample lies
below 2048 alone, without the half step, so the trials truncate as in finding
25 of the design review. It changes the RTL and not the committed gates, so
only the RTL view fails. On a patched copy the bench printed
``failures = 3086``.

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
``make search-netlist`` (``flow/run.sh cz_search``) at commit 302d473, which
wrote the committed netlist:

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - ss, -40 C, 1.60 V
     - 787.87
     - 0.463
   * - ss, 100 C, 1.60 V
     - 789.61
     - 0.615
   * - ff, -40 C, 1.95 V
     - 796.79
     - 0.254
   * - ff, 100 C, 1.95 V
     - 796.79
     - 0.254

The routing had 0 violations. The worst setup path runs from ``sample`` into
``result`` and takes about 12 ns at the slow cold corner, so the clock could be
far faster than 1 MHz. The worst hold path runs
from ``sample[8]`` into ``last[8]`` at the fast cold corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, fill and tap cells aside
     - 477
   * - Registers (dfrtp_1 and one dfstp_1 for ``code[7]``)
     - 46
   * - Die
     - 102.3 um by 102.3 um, 10,464 um²
   * - Cell area, fill and tap cells included
     - 9774 um²
   * - Flow and measurement on one core
     - about 140 s of processor time

``make search-netlist`` runs the flow and writes its final ``6_final.v`` to
``netlist/cz_search.v`` under a generated header. The logic bench simulates
that file in Icarus with the kit's cell models, and the transistor search
bench runs it in ngspice through d_cosim. It holds only the 477 logic cells,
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

On the model
------------

The search's RTL runs in Icarus against the model's DC transfer at every
corner, as part of the ``model`` bench (see the behavioural model's section on
the offset search for the method). Each corner takes 22 draws: the nominal
card, the yield run's worst-DNL draw applied to it, and 20 fixed-seed draws
from the yield run's spreads. The bridge offsets lie 0.01 ADC count either side
of every keep and comparison threshold, with a 0.2 mV grid from -16 mV to
+16 mV, so the largest residual below is exact to that 0.01 count.

At ss_cold the worst case is the worst-DNL draw in the fine range, where a
fine step is 4.1 ADC counts. It ends at half the actual step (DNL 0.48) plus
half a count, which is the bound that the final comparison with the code above
gives. Every offset beyond the correctable range ended with ``done`` at coarse
code 0 or 255.

=========================  ======  =======
Figure                     tt      ss_cold
=========================  ======  =======
Residual (LSB)             0.748   0.860
Outside failures           0       0
Cases                      41,614  59,018
Draws                      22      22
Worst draw's DNL (LSB)     0.389   0.479
=========================  ======  =======

The figures come from ``signoff sim signoff/catchzero.toml model --corner tt``
and ``--corner ss_cold`` at commit d052608. The check adds
about 6 s of CPU time to the bench at tt and 8 s at ss_cold, of a bench that
takes about 3 minutes a corner. ``search_residuals.csv`` in each run folder
holds every case.
