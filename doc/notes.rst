Design notes
============

Each design failure met while building catchzero is kept here with its cause
and its fix.

OTA gain short of 76 dB
-----------------------

The first OTA had its input pair's bulk tied to the tail. With the gates at
0.1 V the pair kept only about 0.25 V across it, so its output resistance
collapsed and the DC gain was 70 dB at tt. Tying the pair's bulk to vdd lifts
the tail by body effect, and with the pair at W 20 um, L 10 um the gain is 80 dB
to 88 dB at tt, ss_cold and ff_hot (``loop`` bench).

OTA noise over its budget
-------------------------

The first OTA used an nfet_01v8 mirror load (W 20 um, L 4 um) in weak
inversion, with more transconductance than the input pair. It put about 3 uV rms
at the bridge, against 1.0 uV for the whole DAC. An nfet_01v8_lvt load (W 8 um,
L 16 um) halved that at the same gain, which still leaves the OTA alone at
1.3 uV at tt (1.04 uV to 1.54 uV over the corners). Tripling the first-stage
current with a matched load gave the same noise, because flicker noise of the
load dominates, and cost gain at ff_hot. The attempts that followed are below.

Systematic OTA offset from the lvt load
---------------------------------------

With an lvt mirror load and an nfet_01v8 second stage the two first-stage
outputs differ by up to 32 mV, which is an input offset of -0.82 mV at ff_hot
and -0.45 mV at ss_hot. It cancels in the range ratio but not in full scale.
The OTA as built has a degenerated second stage that copies the load at half
its size, so the second stage runs at the load's gate voltage and the
systematic offset is about 0.02 mV at every corner (``transfer`` bench,
``ota_offset_mv``).

Loop bench that never finished
------------------------------

A control-script vector named ``range`` resolved to the node ``range`` in the AC
plots, so a while loop over it never ended. The loop bench now iterates with
``foreach`` and keeps its results in control variables.

Noise analysis with no AC input
-------------------------------

``.noise`` aborted with "too many iterations without convergence" while its
input source had no AC value. The input source (vref) carries ``ac 1`` in every
noise deck.

Mirror input node too high with an nfet_01v8 follower
-----------------------------------------------------

The mirror input node sits at vdd minus the unit's source-gate voltage plus the
gate-line follower's gate-source voltage. With an nfet_01v8 follower that was
1.47 V at tt in coarse and 1.86 V at ff_hot in fine, which left the fine-range
input cascodes 3 mV to 14 mV and gave a 1.8% mirror error at ff_hot. A native
nfet_03v3_nvt follower (W 0.42 um, L 0.8 um) with a gate-source voltage of
0.33 V to 0.43 V keeps the node between 0.86 V and 1.47 V, so every cascode
keeps 0.15 V or more. The V-to-I follower keeps 0.46 V or more above the
0.4 V string top at the signed corners, but only 256 mV at sf and -40 C, which
the crossings run holds. With the stacked unit and the 5 uA sink it keeps
253 mV there (``make crossings`` at commit e204c73). pbias is about 55 mV
lower with the stack; the difference is taken to be made up by the native
follower's gate-source voltage at the larger sink current, which was not
measured on its own.

Cascode bias resistor too short
-------------------------------

The first cascode bias resistor (L 76 um) was sized on a wrong sheet
resistance. It set only 0.088 V across each unit and put the one-unit cell 6.7%
high. At L 190 um (190 kOhm) every unit keeps 0.17 V to 0.23 V and the one-unit
cell is within 0.6%.

Active-input compensation zero too high
---------------------------------------

The first compensation (16 kOhm with 10.8 pF) put its zero near 1 MHz, while
the gate-line pole sits near 90 kHz because the line carries more than the
40 pF of the plan. The phase margin was 25.6 degrees at tt in coarse. 160 kOhm
gave 60.6 degrees only, because the resistor and the parasitic capacitance at
the input node make a pole near 1 MHz to 2 MHz. 100 kOhm with 16.4 pF gives
65.5 degrees or more in coarse and 71.5 degrees or more in fine at every corner.

Steering switch drop
--------------------

With its bulk on vdd the lvt switch's threshold rises. At ss_cold a 1 um switch
dropped 29 mV and a 2 um switch 21 mV at 320 nA. W 3 um, L 0.5 um drops 16 mV.

Decoder synthesis
-----------------

Yosys's ``check -assert`` failed with 40 undriven-net warnings because it did
not know the standard cells' pin directions, until the Liberty file was read
with ``read_liberty -lib`` before elaboration. Icarus refused a first RTL that
assigned the select bits both in ``always_comb`` and continuously; the select
is now a generate loop of assigns.

Measurements on a differential node pair
----------------------------------------

The first ``correct`` bench measured ``v(outp,outn)`` with ``meas``, which does
not take a node pair, so every measure failed and the run gave no value. The
benches now form ``vdiff = v(outp) - v(outn)`` after each analysis and measure
that vector.

DC code sweep too slow
----------------------

A ``.dc`` sweep of the code through the decoder needed dynamic gmin stepping at
every one of its 512 points (about 4 s each), and ``itl2=400`` or
``rshunt=1e12`` did not avoid it. The transfer bench steps the code once every
half microsecond in a transient instead and samples the end of each code.
With the default tolerances the sampled transfer carried about 5 uV of
numerical error (0.19 LSB of fine DNL against 0.01 LSB at ``reltol=1e-5``).
The bench runs at ``reltol=1e-4``, which leaves about 0.03 LSB of fine DNL
against the ``reltol=1e-5`` run and takes 292 s a run at tt instead of 547 s.

OTA noise attempts
------------------

The whole DAC measured 1.40 uV at tt and up to 1.74 uV at ff_hot with the lvt
load (``noise`` bench), and the OTA devices gave about 1.25 uV of it. These
attempts followed, each judged on the per-device breakdown of ``.noise`` at
code 255 in the coarse range and on the ``loop`` bench.

#. An lvt pair (W 160 um, L 1.5 um, 4 uA a side) over a source-degenerated lvt
   load (25 kOhm, about 0.1 V) and a second stage that copies the load. The
   OTA noise fell to 0.43 uV at tt, but the tail sat at 0.75 V and the load at
   0.63 V, which left the pair 0.12 V and the gain at 64.8 dB.
#. The same with a wider load (W 80 um, L 2 um) to lower its gate voltage. The
   pair kept only 0.21 V at tt and 0.13 V at ff_hot, and the gain was 62 dB to
   74 dB over the corners.
#. A pfet_01v8 pair (W 160 um, L 1.5 um) with its bulk on vdd. The tail rose to
   1.21 V and the gain to 86 dB, but at 240 um^2 its flicker noise was 0.345 uV
   a side.
#. pfet_01v8 pairs of 640 um^2 at 4 uA a side. The OTA share reached 0.51 uV
   at ff_hot and the fine-range phase margin 61 degrees at ff_cold.
#. A 0.2 V degeneration drop lowered the noise by only 5% and, with the nulling
   resistor unchanged, made the fine-range loop unstable.
#. The final pair (W 240 um, L 4 um, 5.3 uA a side) with a half-size second
   stage. With the old nulling resistor and 12 pF the fine-range phase margin
   was 3.7 degrees, because the resistor was below 1/gm of the degenerated
   second stage. With 16 pF and 80 kOhm it is 74 degrees or more.

The last one is the OTA as built. It puts 0.27 uV to 0.43 uV at the bridge
(breakdown runs at the five corners), and the whole DAC stays at or below
0.85 uV at every corner (``noise`` bench in the CI run). The pair is a
pfet_01v8 instead of the plan's lvt device, because the degenerated load raises
the pair's drains by 0.1 V and an lvt pair then has too little source-drain
voltage. Its bulk is on vdd and it runs in weak to moderate inversion (W/L of
60, gm/ID of 15 to 22), so it needs a source-gate voltage just below its
threshold, the tail source stays near 1.32 V at ss_cold and the tail device
keeps 0.30 V there against a saturation voltage of 0.10 V.

Cascode bias in the array bench
-------------------------------

The first ``array`` bench fed the cascode bias branch from an ideal 1 uA sink.
In the DAC that sink copies the nbias diode, whose current follows the poly
resistor corner, so the bench put pcas up to 48 mV away from the whole circuit
(ff_cold) and the units' headroom with it. The field's DNL depends strongly on
that headroom. At ff_cold, 0.5 uA of cascode bias current leaves the units
about 60 mV and gives 0.79 LSB in the coarse range, against 0.012 LSB as built.
The bench now copies the nbias resistor and diode with the mirror's bias, and
pbias, pcas and the mirror input agree with the whole DAC within 1 mV at every
corner. Its ``unit_vsd_min_mv`` figure (183 mV at ss_cold) shows that margin.

Loop bench on a typed copy of the top level
-------------------------------------------

The first ``loop`` bench typed out its own copy of the top level with the
loops opened, so a wrong connection in ``catchzero.spice`` never reached it.
It also read the margin at the first 0 dB crossing without the sign of the DC
loop gain, so a loop with positive feedback would have read about 270 degrees
and passed. The probed netlist is now written from ``catchzero.spice`` at
build time by ``scripts/probe_loops.py``, which cuts only the OTA output and
the mirror input. The bench prints each loop's DC gain and phase, and prints
no margin when the DC gain is below 40 dB or the phase is more than 20
degrees from negative feedback. With the OTA inputs swapped the V-to-I loop
gain is -121 dB at 180 degrees and no margin is printed (a copy of commit
3c9f132 with the fault's patch applied, ``signoff sim signoff/catchzero.toml
loop --corner tt``). The fault ``swapped_ota_inputs`` keeps checking it.

Transfer sweep time steps
-------------------------

The transfer sweep takes 12,567 time steps in the coarse range and 12,629 in
the fine range at tt, nearly 50 a code (``signoff sim signoff/catchzero.toml
transfer --corner tt --samples 0`` at commit 3c9f132). Saving only the nodes
that its figures read does not change the count. Most steps sit at the code
edges, where the decoder's gates switch. On the first 32 codes of that run's
deck, a 0.25 us step limit in place of 0.1 us saved 3% of the steps and
10 ns code edges in place of 1 ns added 12%, so the sweep keeps its 0.1 us
limit and 1 ns edges.

With the field extracted, the 25 sweeps set ``.ci/run`` at 30.5 minutes on
8 cores (a clean clone at commit bcfc723), and giving the whole DAC all 8
cores in place of 6 made each sweep slower (460 s to 590 s in place of
360 s to 450 s), so it took 31 minutes. The sweep now uses ngspice's KLU
solver. On the first 32 codes at tt it took 24 s in place of 35 s with the
same 1,587 time steps, and the two outputs agreed within 2.1e-11 V. The
whole sweep at tt (``signoff sim signoff/catchzero.toml transfer --corner tt
--samples 0``) took 246 s alone with the same step counts (12,570 and
12,632) and the same figures to the printed digit, but for 0.0275156 LSB
in place of 0.0275154 LSB of fine INL.

Range change
------------

A range change at code 200 throws the bridge voltage the wrong way by 2 mV to
3 mV and settles in 8 us to 18 us (``range_change`` bench). The mirror input
dropping to about 0.25 V after the toggle is a symptom, not the cause. Fitting
the bridge voltage against the gate line pbias at tt leaves, after its static
part, a remainder that follows the slope of pbias at 15 mV to 20 mV per V/us in
both directions. Each 2/16 unit has about 32 um^2 of gate. When pbias moves,
part of that channel charge leaves through the drain and reaches the bridge
through the cascodes. It scales with the code as the signal does, so outp and
outn do not cancel it. To stay within one coarse LSB (0.1 mV), pbias may slew
about 5 mV/us at first. A range change moves it by about 83 mV at tt at up to
0.17 V/us. Three things set that slope. The OTA slews after a step of up to
0.3 V at its input when the sensed tap changes, and in fine to coarse its
output is first pulled the wrong way, since its 2.5 uA second-stage pull-up is
less than its 10 uA tail. Rcomp steps the mirror input by about 100 kOhm
times the change of the reference current. The gate-line buffer pulls pbias
up hard and down at about 45 mV/us.

Three attempts were run on copies of the netlists at commit 247d370, before
the field was drawn, with the bench's earlier 40 us and 60 us windows (the
committed design read within 2% of today's bench there). Each was taken back.

1. Sense switch gates driven through about 2 us (res_xhigh_po_0p35 L 175 um
   with a 30 um by 30 um cap_mim_m3_1). The mirror input no longer drops
   (0.96 V least), but the excursion barely moves: 2.16 mV at tt and
   3.69 mV at ff_cold, against 2.33 mV and 3.48 mV without. This pointed to
   the gate line's slope.
2. Three times the mirror compensation (27 plates in place of 9). The
   excursion grows (2.45 mV at tt, 3.83 mV at ff_cold) because the first
   slope comes from the Rcomp step, and start-up at tt takes 91 us in place
   of 24 us (six times: 173 us, over the 100 us row).
3. Sense switch gates driven through about 24 us (res_xhigh_po_0p35
   L 1750 um, 12.9 MOhm at tt, with the same capacitor). Both switches
   conduct for a while, the sensed tap moves gradually and pbias slews about
   7 mV/us. The excursion is 0.31 mV (tt), 0.049 mV (ss_cold), 0.050 mV
   (ss_hot), 0.84 mV (ff_cold) and 0.70 mV (ff_hot), all coarse to fine,
   where the overlap bridges t4 to t1 and the reference current first rises
   by about 4 %. Settling grows to 19 us to 55 us and start-up at tt from
   24 us to 44 us, because the selected switch turns on through its RC after
   the supply ramp. Start-up at the other corners was not run. A
   break-before-make form (an nfet on each gate driven by the other range)
   gave 1.20 mV at tt, and a plain 9 us RC 0.92 mV.

The best figure, 0.84 mV, still misses one coarse LSB and costs start-up time,
so the design keeps the direct drive. The rows ``range_change`` and
``range_change_settling`` hold what it reaches and the aim stays in
``signoff/pending``. Not tried yet: slowing only the outgoing switch's turn-off
from coarse to fine, with the selected switch turned on at once at power-up,
and an OTA second-stage pull-up at least as large as its tail current.

Results tables written twice
----------------------------

``make results`` matched its begin marker with a pattern that could run over
line ends, so a second run kept the old table and added the new one below it
(the README held two tables after two runs). The markers are now matched
within their own line, and a test splices twice and expects one block.

Model settling read from held outputs
-------------------------------------

The model's characteriser first took the steering time constant from the 10%
to 90% rise of the current into sources that hold both outputs at vdd/2. The
switches' gate charge reaches those sources in full, about -100 uA for a
nanosecond against the 5 uA step, so the rise read the kick and at some corners
found no rise at all. The current also rang between 4.69 uA and 5.27 uA for
microseconds after the step, which was the trapezoidal rule on the capacitance
at an ideal source, not the circuit. The settling deck now uses Gear
integration, and both time constants come from the last time the current leaves
a band of 5% of its step, divided by ln 20. With that the current is flat at
4.985 uA from 0.2 us after a full-scale step at tt.

Model conductances with six digits
----------------------------------

ngspice's ``echo`` prints six significant digits, so the cells' output
conductance, taken from a 50 mV step, came out as a multiple of 2e-11 S. The
characteriser now prints every operating point with ``print`` and
``numdgt=12``.

Start-up ramp bench ringing
---------------------------

The first ``ramp`` bench used ngspice's default trapezoidal integration with
the 0.5 us step limit of the ``startup`` bench. After a 1 us vdd ramp the
bridge voltage then swung by about 0.1 mV either side of its final value for
well over 100 us at tt, while pbias had long settled, because trapezoidal
steps far longer than the 12.5 ns bridge pole do not damp it, and the
fine-range measure failed. With Gear integration the same run settles 26 us
after the ramp. The ``startup`` bench keeps its method, since Gear moves its
figure at ff_hot only from 33.30 us to 33.17 us.

The slow ramp was first timed from vdd at 90%, as the ``startup`` row is. In
the fine range the bridge voltage stays about 22 uV (0.9 LSB) above its final
value while vdd rises at 1.8 V/ms, and it settles only 3 us after the ramp
ends, so the figure was 103 us and measured the ramp rather than the DAC.
Both ramps are now timed from the end of the ramp.

CI time with the model's own transistor sweep
---------------------------------------------

The ``model`` bench adds a transistor code sweep of both ranges at each
corner, about 5.5 minutes a run under CI's load, and the first clean-clone
``.ci/run`` with it took 33 minutes (commit 0c93522, with other simulations on
the machine). Looser charge tolerances in the sweep were tried at tt: at
``chgtol=1e-13`` it took half the time steps, but the fine-range levels moved
by 0.10 LSB against the default, which would have spent most of the 0.25 LSB
agreement budget on the reference itself, so the sweeps keep their settings.
The field's own configuration now runs on one core beside the whole DAC on
seven, and the next clean-clone run took 27 minutes (commit 91c7d00). The run
after it, at dbc4483 with the same benches and nothing else on the machine,
took 33 minutes: each transfer sweep took 369 s against 315 s before, so the
machine's own throughput moves the total by more than the margin. The 30-minute
aim therefore stays in ``signoff/pending``.

Transfer formed from its basis codes
------------------------------------

The ``transfer`` bench now applies only the codes that switch one cell each
(0, 1, 2, 4, 8 and the multiples of 16), each held 4 us, and
``measure/transfer.py`` forms the other codes from them. The runs without
mismatch also apply codes 15, 85, 127, 170 and 255 directly and print
``superposition_check_lsb``. At the sweep's old tolerance (``reltol=1e-4``,
0.2 us step limit) the direct codes sat up to 0.0166 LSB from their formed
values at tt (fine range, codes 127 and 170), which leaves little of the
0.02 LSB row and is the solver's error, not the circuit's. At
``reltol=1e-5`` the same run gave 0.0013 LSB, and with a 0.1 us step limit
0.0006 LSB in 44 s. A 1 us step limit took as long, gave 0.029 LSB and moved
full scale by 7 uV, so the bench keeps 0.1 us. These runs were
``signoff sim signoff/catchzero.toml transfer --corner tt --samples 0`` on
the tree of commit 29d4be3 with the bench being changed. The check at the
other corners was 0.0029 LSB at ff_hot and 0.0005 LSB at ss_cold (the same
command at commit 7da8d19's bench).

The ``model`` bench forms every code of its own transistor sweep (0.5 us a
code) from that sweep's basis codes and prints ``superposition_error_lsb``.
At tt it is 0.020 LSB coarse and 0.032 LSB fine (``signoff sim
signoff/catchzero.toml model --corner tt`` at commit 7da8d19's bench), the
settling tails after each carry, against the 0.1 LSB row.

Sense-tap fault unseen once cz_vi was drawn
-------------------------------------------

The fault ``swapped_sense_taps`` swapped the two sense switches' taps in
``xschem/cz_vi.sch``. Once cz_vi's layout key was in the main configuration,
every bench simulated the extracted block, so the patched schematic reached
no simulation and ``correction_typical`` still read 12.45 mV in a patched
copy. The fault now swaps the two Kelvin sense wires in ``layout/cz_vi.tcl``
and rebuilds that layout. In a scratch copy with that patch the row read
3.11 mV and was missed.

Operating points in one deck
----------------------------

The first ``vi_ratio`` deck printed no coarse figures, because each ``op`` in
ngspice opens a new plot and the vectors of the first one were gone. The deck
now keeps the coarse current in a control variable before the fine ``op``.

Parameters inside a control block
---------------------------------

The first ``steer_charge`` deck used ``{vdd}`` in its measures, which
ngspice does not substitute inside ``.control``, so every edge measure
failed. The deck reads ``v(vdd)[0]`` instead. At the default tolerance the
2.5 uA in each of the bench's sense sources drifted by a few nanoamperes
while the nodes had settled, which integrates to tenths of a femtocoulomb
over the 100 ns window, so the deck runs at ``reltol=1e-6``.

Formed transfer against a sweep of every code
---------------------------------------------

To check the formed transfer on a mismatch sample, the deck of the
``transfer`` run of sample 9 at tt (the worst DNL of the 20 samples) was
rerun outside CI with the sweep of every code from the earlier bench (0.5 us
a code) at the new tolerance (``reltol=1e-5``), from the run of
``signoff run -j 8 signoff/catchzero.toml`` at commit 7da8d19. The sweep
gives 0.2537 LSB coarse and 0.2748 LSB fine of largest DNL where the formed
transfer gives 0.2551 and 0.2759, and every swept code lies within
0.0033 LSB (coarse) and 0.0104 LSB (fine) of its formed value. The same run
of the earlier bench at tt without mismatch, at its own ``reltol=1e-4``, read
0.044 LSB of fine DNL where the formed transfer reads 0.0075, which is the
numerical error that the earlier notes gave for that tolerance.

The 20 samples of that run are other draws than the earlier runs' samples,
though the seeds are the same: the draws go to the devices in netlist order,
and the netlist now holds the extracted cz_vi (with twice as many resistors)
and cz_steer. The worst DNL moved from sample 18 (0.306 LSB coarse) to
sample 9 (0.255 LSB), and sample 18 now reads 0.225 LSB.

Settling figures under one name in both ranges
----------------------------------------------

The first settling bench with the fine range measured both ranges in one
loop, so its measures (``v_full``, ``half_lsb_uv`` and the rest) were printed
twice under the same names. The rows were not touched, since ``settle_us``
and ``settle_fine_us`` came out once each, but the datasheet took the fine
range's final value for the coarse waveform and its settling plot showed
only the step (``make datasheet`` on the run of ``.ci/run`` at cd8b0ba). The
fine range's measures now have names of their own.

CPU on two cores
----------------

The last clean run before this work, at commit dbc4483, took 33 minutes on
eight cores, about 220 core-minutes (217 measured at e1cfc81), and the
25 transfer sweeps were about 120 of them. Its run folders were not kept,
so the figures per bench below come from single runs made here at tt: the
earlier transfer bench (the deck of commit 29d4be3 on the netlist of
7da8d19, rerun outside CI) took 208 s a run, the earlier settling bench
15 s and the earlier range-change bench 71 s
(``signoff sim signoff/catchzero.toml BENCH --corner tt --samples 0`` on the
tree of 29d4be3 with cz_vi drawn). That puts those three benches at about
87, 6 and 6 core-minutes a run of CI before the change (25, 25 and 5 runs).

Three things brought the run down:

* the transfer bench forms every code from its 20 basis codes, held 4 us
  each (44 s a run at tt without mismatch, 25 codes, and about 35 s with
  mismatch, 20 codes),
* the settling bench steps at 2 us and 12 us in place of 10 us and 20 us
  and runs its fine range only without mismatch,
* the range-change bench holds each range 45 us in place of 100 us, which
  moved its figures by less than 1% (excursion 2.120 mV against 2.107 mV at
  tt, settling 17.844 us against 17.856 us at ff_hot).

The benches already saved only the nodes that their figures read. The
whole DAC's configuration now takes every core, and the drawn blocks'
configurations run one after another beside it.

``.ci/run`` on a clean clone of commit cd8b0ba, held to two cores of this
machine (``taskset -c 0,1``, with an empty HOME), used 57.4 core-minutes in
29.8 wall minutes by the shell's own ``times``, and passed. The table below
is ``python3 scripts/run_times.py`` over that run's four configuration
folders. A run folder's time is its wall time, which exceeds its processor
time while three runs share the two cores at the start, so the table adds up
to more than the run's 57.4 core-minutes. The faults rerun 18 runs in all.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench or fault
     - Runs
     - Core-minutes
   * - catchzero
     - correct
     - 5
     - 0.9
   * - catchzero
     - flow
     - 1
     - 0.6
   * - catchzero
     - glitch
     - 5
     - 1.1
   * - catchzero
     - logic
     - 1
     - 0.0
   * - catchzero
     - loop
     - 5
     - 0.7
   * - catchzero
     - model
     - 5
     - 19.3
   * - catchzero
     - model_transfer
     - 5
     - 1.5
   * - catchzero
     - noise
     - 15
     - 2.1
   * - catchzero
     - ramp
     - 5
     - 1.6
   * - catchzero
     - range_change
     - 5
     - 2.3
   * - catchzero
     - reference
     - 5
     - 0.7
   * - catchzero
     - settling
     - 25
     - 3.1
   * - catchzero
     - startup
     - 5
     - 0.6
   * - catchzero
     - supply
     - 1
     - 0.1
   * - catchzero
     - transfer
     - 25
     - 16.4
   * - catchzero
     - binary_cell_unit_short (fault)
     - 5
     - 2.8
   * - catchzero
     - swapped_ota_inputs (fault)
     - 5
     - 0.8
   * - catchzero
     - swapped_sense_taps (fault)
     - 1
     - 0.1
   * - catchzero
     - thermometer_gate_takes_lower_bit (fault)
     - 5
     - 5.4
   * - catchzero
     - thermometer_off_by_one (fault)
     - 1
     - 0.0
   * - cz_array
     - array
     - 25
     - 4.5
   * - cz_array
     - unit_on_neighbour_track (fault)
     - 1
     - 0.3
   * - cz_vi
     - vi_ratio
     - 25
     - 0.9
   * - cz_steer
     - steer_charge
     - 5
     - 0.5

In all, 66.2 core-minutes in 186 runs, 18 of them fault reruns (the command's last line).

The last run, ``.ci/run`` on a clean clone of commit c11598e (the settling
bench's fine-range figures under names of their own) with the same two
cores, used 53.5 core-minutes in 27.9 wall minutes and passed, and the same
command over its folders gives 63.0 core-minutes in 186 runs, 18 of them
fault reruns.

With the stacked unit and the redrawn field, ``.ci/run`` on a clean clone of
commit 024aa96 with the same two cores (``taskset -c 0,1``, empty HOME) used
116.4 core-minutes in 61.5 wall minutes and passed, within the 120 but with
only 3.6 to spare. The table is ``python3 scripts/run_times.py`` over that
run's four configuration folders; as above, a folder's time is its wall time
while two runs share the two cores, so it adds up to more than the run.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench or fault
     - Runs
     - Core-minutes
   * - catchzero
     - correct
     - 5
     - 1.8
   * - catchzero
     - flow
     - 1
     - 0.8
   * - catchzero
     - glitch
     - 5
     - 2.2
   * - catchzero
     - logic
     - 1
     - 0.0
   * - catchzero
     - loop
     - 5
     - 3.4
   * - catchzero
     - model
     - 5
     - 9.7
   * - catchzero
     - model_transfer
     - 5
     - 4.6
   * - catchzero
     - noise
     - 15
     - 14.2
   * - catchzero
     - ramp
     - 5
     - 2.9
   * - catchzero
     - range_change
     - 5
     - 4.7
   * - catchzero
     - reference
     - 5
     - 1.6
   * - catchzero
     - settling
     - 25
     - 7.0
   * - catchzero
     - startup
     - 5
     - 1.1
   * - catchzero
     - supply
     - 1
     - 0.2
   * - catchzero
     - temperature
     - 1
     - 1.8
   * - catchzero
     - transfer
     - 25
     - 45.2
   * - catchzero
     - binary_cell_unit_short (fault)
     - 5
     - 6.9
   * - catchzero
     - swapped_ota_inputs (fault)
     - 5
     - 2.4
   * - catchzero
     - swapped_sense_taps (fault)
     - 1
     - 0.1
   * - catchzero
     - thermometer_gate_takes_lower_bit (fault)
     - 5
     - 12.9
   * - catchzero
     - thermometer_off_by_one (fault)
     - 1
     - 0.0
   * - cz_array
     - array
     - 25
     - 8.9
   * - cz_array
     - unit_on_neighbour_track (fault)
     - 1
     - 0.8
   * - cz_vi
     - vi_ratio
     - 25
     - 11.0
   * - cz_steer
     - steer_charge
     - 5
     - 0.6

In all 144.8 core-minutes in 187 runs (18 of them fault reruns).

Against the table above (commit cd8b0ba), three benches grew. The
transfer bench (16.4 to 45.2) and its fault reruns simulate twice the
field's unit devices now that each unit is two in series. ``vi_ratio`` (0.9
to 11.0) now loads cz_vi with cz_mirror's input, as in the DAC, in place of
an ideal source (finding 38). The noise bench grew from 2.1 to 14.2; its
cause was not looked into. The rows still to be built (the OTA's offset over
20 samples, the mirror's AC deck on the extracted blocks, the assembly's
short ``correct`` runs) do not fit in the 3.6 core-minutes left, so time has
to be won back before they land, the transfer and noise benches being the
largest.

Unit as a two-device stack
--------------------------

With the 2/16 unit (32 um^2) the worst DNL of the 20 whole-DAC samples was
0.255 LSB coarse and 0.276 LSB fine, over the 0.25 LSB stretch rows, and the
model's yield was 99.93% at ff_cold. The kit's combined models bin pfet_01v8
only up to L 20 um, so a longer unit is two devices in series with both gates
on pbias. The width of each device of a two-device stack (L 16 um
each) was swept on the field's schematic at tt over its 20 samples (``signoff sim
signoff/cz_array.toml array --corner tt --schematic --samples 20`` on the
tree of commit c31df2f with ``UNIT_W`` changed). The table gives the rms and
the largest of each sample's worst DNL.

.. list-table::
   :header-rows: 1

   * - Each device
     - Gate area
     - Coarse rms, largest (LSB)
     - Fine rms, largest (LSB)
     - pbias at tt, coarse
   * - 1.0/16
     - 32 um^2
     - 0.128, 0.184
     - 0.170, 0.262
     - 0.716 V
   * - 1.25/16
     - 40 um^2
     - 0.124, 0.181
     - 0.157, 0.241
     - 0.720 V
   * - 1.5/16
     - 48 um^2
     - 0.119, 0.175
     - 0.146, 0.223
     - 0.724 V
   * - 1.75/16
     - 56 um^2
     - 0.114, 0.169
     - 0.136, 0.208
     - 0.728 V

The fine range falls more slowly than the root of the area, because a wider
device moves further into weak inversion. Against the old unit's 0.206 LSB
fine rms (whose worst whole-DAC sample was 1.34 times that), 1.25/16 needs
about 0.168 LSB or less for 0.225 LSB, so the stack of two 1.25/16 is the
least gate area expected to reach the aim. On the whole DAC with the
redrawn field extracted it gave 0.182 LSB coarse and 0.216 LSB fine as the
worst of the 20 samples (``signoff sim signoff/catchzero.toml transfer
--corner tt --samples 20`` at commit d1b17bd's tree).

Gate line for the larger unit
-----------------------------

The stack adds 25% of gate area to the gate line and lowers pbias by about
55 mV at tt. With the old sink (3 uA) and compensation (100 kOhm, nine
plates) the gate-line loop kept 57.9 degrees at ss_cold on the schematic,
against 65.9 degrees for the old unit on the same bench. The sink, the
compensation resistor and the number of 30 um plates were swept together at each
row's worst corner: ``mirror_stability`` at ss_cold, ``range_change`` at
ff_cold, ``range_change_settling`` at ff_hot and ``startup_fast_ramp`` at
ff_hot (``signoff sim signoff/catchzero.toml BENCH --corner CORNER`` on copies
of the tree of commit c91438b, with ``--schematic`` for the first block of
rows and with the redrawn field extracted for the second).

.. list-table::
   :header-rows: 1

   * - Sink, Rcomp, plates
     - Mirror PM (deg)
     - Excursion at ff_cold (mV)
     - Settling at ff_hot (us)
     - Fast ramp at ff_hot (us)
   * - 3 uA, 100 kOhm, 9 (schematic)
     - 57.9
     - 3.10
     - 13.5
     - 36.7
   * - 3 uA, 80 kOhm, 9 (schematic)
     - 53.1
     -
     -
     -
   * - 3 uA, 120 kOhm, 9 (schematic)
     - 62.0
     - 2.72
     - 17.8
     - 28.8
   * - 3 uA, 140 kOhm, 9 (schematic)
     - 63.8
     - 2.45
     - 20.9
     - 36.9
   * - 3 uA, 120 kOhm, 8 (schematic)
     - 57.9
     - 3.31
     - 14.0
     -
   * - 4 uA, 100 kOhm, 9 (schematic)
     - 60.1
     -
     -
     -
   * - 4 uA, 110 kOhm, 9 (schematic)
     - 62.0
     - 2.20
     - 17.5
     -
   * - 4 uA, 120 kOhm, 9 (schematic)
     - 63.1
     - 2.05
     - 19.2
     - 33.9
   * - 4 uA, 120 kOhm, 7 (schematic)
     - 55.2
     - 3.18
     - 11.7
     -
   * - 5 uA, 100 kOhm, 9 (schematic)
     - 61.2
     -
     -
     -
   * - 5 uA, 110 kOhm, 9 (schematic)
     - 62.6
     - 1.86
     - 18.4
     - 32.5
   * - 5 uA, 110 kOhm, 9 (extracted)
     - 61.0
     - 2.07
     - 17.6
     -
   * - 6 uA, 110 kOhm, 9 (extracted)
     - 61.4
     - 1.88
     - 18.3
     -
   * - 5 uA, 120 kOhm, 9 (extracted)
     - 61.9
     - 1.96
     - 19.2
     -
   * - 6 uA, 120 kOhm, 9 (extracted)
     - 62.0
     - 1.90
     - 19.9
     -
   * - 5 uA, 110 kOhm, 11 (extracted)
     - 65.9
     - 1.60
     - 24.0
     -
   * - 6 uA, 100 kOhm, 11 (extracted)
     - 65.4
     - 1.58
     - 22.9
     -

The margin and the fine-range settling pull against each other. After a
change to fine, pbias creeps to its new value with a time constant of about
Ccomp (Rcomp + 1/gm), where gm is the reference units' transconductance in
the fine range: 16 pF times about 200 kOhm at ff_hot, some 3.3 us, and about
six time constants to half an LSB. More plates or a larger resistor buy
margin and cost that time in equal measure. A larger sink raises the gate
line's pole with little cost in settling, and against the plan's estimate it
lowered the excursion at ff_cold (2.05 mV at 4 uA against 2.72 mV at 3 uA,
both with 120 kOhm); why was not looked into further. The point taken is 5 uA, 110 kOhm and nine plates, which meets
all four rows with the field extracted. The supply current grows by 2 uA.
The clamp on the mirror input and the OTA pull-up that the plan offers for
the slope were not needed and were not tried.

Simulation time of the stack
----------------------------

The stack doubles the field's devices (936 unit devices with the dummies,
against 468) and gives every unit an inner node. The transfer bench's deck at
tt took 55 s of ngspice analysis against 28 s with the old field, with the same
23,700 Newton iterations (``rusage all`` added to the deck of ``signoff sim
signoff/catchzero.toml transfer --corner tt --samples 0`` at commit d1b17bd
and at 6be4cc3). Dropping the 2,231 extracted capacitors below 0.1 fF saved
about 8% and dropping the 170 dummy devices about 12%, so the time is in the
devices' own evaluation.

Decoder netlist from the flow
-----------------------------

The benches now simulate the flow's routed gates, so the flow's choices reach
every SPICE run. As first set up, the flow put a delay buffer
(clkdlybuf4s15_1) on each of its 49 ports, which added about 500 devices to
every run of the whole DAC. With port buffering off, the flow wired six
outputs straight to input pins (gn15 to code3, for example), which a SPICE
subcircuit cannot express. The flow now buffers the nine inputs with buf_2
and loads each output with 20 fF (a switch gate and its short route) in
place of 50 fF, which had the resizer upsize gates and add buffer trees. The
decoder is 54 cells and 310 devices, against 43 cells and 196 devices in the
project's own synthesis before, and ``scripts/decoder_spice.py`` now takes
an output port that the flow joined to an inner net.

OTA and mirror layouts
----------------------

The OTA's offset bench first closed its loop with an unbounded gain of 1e4,
and 3 of 20 samples settled at a false operating point with inn near 1.4 kV.
The drive is now bounded to 0.2 V around inp with a tanh. The kit's guard
rings with contacts on all four sides put their corner contacts too close
(240 mcon spacing errors in the OTA, the same in the mirror), so the rings
take contacts on two sides and are joined by metal1 bars. Metal1 plates over
the OTA's dummies made the ring metal wider than 3 um, which brings in the
wide-metal spacing at the gate contacts; narrow ties fixed it. In the mirror,
the eight sink units first shared their guard rings by overlapping them,
and the overlapping cells' contact cuts did not line up, so each unit now has
its own ring on a 4.3 um pitch. A notch where the cascode sink's drain stub
met the pcas trunk broke the metal3 width rule until the two wires overlapped.

Macro assembly
--------------

The code wires first started at the decoder's pin centres and were open in
LVS: the router's own wire covers only the inner end of a pin (0.14 um of
the 0.8 um pin on the right edge), so the macro's wires now start at that
end. The gate wires then reached 0.94 um into the die and came within
0.14 um of the router's metal2, which DRC caught, so they stop 0.5 um in.
The V-to-I block's vss stub first landed on a guard ring that reaches vss
only through the substrate, which the LVS check names, and now lands on the
block's vss rail at its label. Two pins of the upside-down V-to-I block
(vref and vset) were first placed with their y mirrored the wrong way and
were open.

The first clean CI run with the macro stopped in the build: ``make -j4``
now reaches the decoder's flow (the macro needs its routed layout), and the
flow's own make joined the project's job server and lost the order of its
steps ("No rule to make target 2_1_floorplan.sdc"). ``flow/run.sh`` now clears
``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL`` before it starts the flow.

The macro reads a copy of the routed decoder (``build/layout/cz_decoder_routed.gds``
and ``.def``), because the whole DAC's ``flow`` bench rebuilds
``build/flow`` while the macro's checks may be reading it in the same CI run.

CPU with every block drawn
--------------------------

``.ci/run`` on a clean clone of commit 53496db, held to two cores
(``taskset -c 0,1``, empty HOME, the shared lock beside the clone), passed
and used 121.7 core-minutes in 63.3 wall minutes, 1.7 over the budget. Drawing
the OTA and the mirror and taking the decoder from the flow made every run of
the whole DAC slower: the transfer bench's run at tt took 194 s of processor
time against 121 s before (``signoff sim signoff/catchzero.toml transfer
--corner tt --samples 0`` at 1d47b5e and at ed348a6). With the old decoder
and the two blocks extracted it took 143 s, and with the new decoder and the
two blocks as schematics 152 s, with 3204 time steps a range against 2683,
so both changes add about as much. The macro's configuration (2.9
core-minutes alone with ``-j 1``), the OTA's (0.7) and the mirror's (2.0)
came on top.

What was won back before that run:

* the noise rows ran tt, the cold corners at -40 C and the hot corners at
  85 C a second time, and the poly resistor check solved the whole DAC
  twice more in every run; the rows now take each corner to the other end
  only (11 runs against 15) and the check has its own small deck, which cut
  the noise bench from about 55 s to 27 s a run,
* the three faults on the transfer, model and loop benches reran their rows at
  five corners; they now name twins of those rows at tt,
* the field's fault rebuilt every layout, and now rebuilds the field only.

Tried and dropped, each on the transfer bench at tt: a maximum step of 0.5 us
(27% fewer steps, but the fine DNL moved from 0.006 to 0.015 LSB), holds of
2 us (3% faster), vntol of 1e-7 and 1e-6 (no fewer steps), trtol of 20
(a third fewer steps, but the superposition check read 0.032 LSB against
0.001) and Gear integration (3980 steps a range, slower). The decoder's
flow with area-driven mapping had 282 devices against 310, too few to matter.

After that run, the model's own transfer moved into the ``model`` bench,
which already characterised the model and swept it, so that the
characterisation no longer runs twice at every corner, and the settling bench
steps back to code 0 at 8 us in place of 12 us, which gave the same figures
at tt to the printed digit in 11% less time.

The folder times of the run at 53496db follow
(``python3 scripts/run_times.py`` over its seven configuration folders). They
are wall times while three runs share two cores, so they add up to more than
the run's 121.7 core-minutes.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench or fault
     - Runs
     - Core-minutes
   * - catchzero
     - correct
     - 5
     - 1.5
   * - catchzero
     - flow
     - 1
     - 1.0
   * - catchzero
     - glitch
     - 5
     - 3.0
   * - catchzero
     - logic
     - 1
     - 0.0
   * - catchzero
     - loop
     - 5
     - 2.9
   * - catchzero
     - model
     - 5
     - 13.6
   * - catchzero
     - model_transfer
     - 5
     - 5.3
   * - catchzero
     - noise
     - 11
     - 2.7
   * - catchzero
     - poly_noise
     - 1
     - 0.0
   * - catchzero
     - ramp
     - 5
     - 2.5
   * - catchzero
     - range_change
     - 5
     - 5.6
   * - catchzero
     - reference
     - 5
     - 1.3
   * - catchzero
     - settling
     - 25
     - 6.4
   * - catchzero
     - startup
     - 5
     - 1.4
   * - catchzero
     - supply
     - 1
     - 0.2
   * - catchzero
     - temperature
     - 1
     - 1.6
   * - catchzero
     - transfer
     - 25
     - 64.4
   * - catchzero
     - binary_cell_unit_short (fault)
     - 1
     - 1.0
   * - catchzero
     - swapped_ota_inputs (fault)
     - 1
     - 0.4
   * - catchzero
     - swapped_sense_taps (fault)
     - 1
     - 0.2
   * - catchzero
     - thermometer_gate_takes_lower_bit (fault)
     - 1
     - 2.8
   * - catchzero
     - thermometer_off_by_one (fault)
     - 1
     - 0.0
   * - catchzero_macro
     - macro_correct
     - 5
     - 7.0
   * - catchzero_macro
     - macro_cells_joined (fault)
     - 1
     - 0.9
   * - cz_array
     - array
     - 25
     - 9.0
   * - cz_array
     - unit_on_neighbour_track (fault)
     - 1
     - 0.6
   * - cz_mirror
     - mirror_pm
     - 5
     - 5.6
   * - cz_ota
     - ota_offset
     - 25
     - 2.3
   * - cz_steer
     - steer_charge
     - 5
     - 0.6
   * - cz_vi
     - vi_ratio
     - 25
     - 9.3

In all 153.0 core-minutes in 208 runs (7 of them fault reruns).

With those two changes, ``.ci/run`` on a clean clone of commit a61aab8, held
to two cores in the same way, passed and used 107.8 core-minutes in 55.4 wall
minutes, 12.2 under the budget. The same command over its seven folders gives
140.8 folder-minutes in 203 runs, of which the transfer bench's 25 runs are
61.5, the model bench's five 11.0 and the settling bench's 25 runs 4.7.

Offset search
-------------

The first search RTL reloaded the coarse wait on every start without looking
at the range, so a start during or after a fine search switched back to
coarse and took its first coarse sample after 6 cycles instead of the 21 that
a range change needs. The search's testbench caught it (1745 failures on the
RTL). A start from the fine range now loads ``WAIT_RANGE``, and a start held
over several cycles keeps counting that wait down. The routed netlist was made
again from the corrected RTL (477 cells against 436).

The transistor search bench first ran AB-1's clock as an analog pulse into an
``adc_bridge``. Every pulse corner was a breakpoint of the analog time step,
and a 75 us coarse search took 66 s. The clock, reset, start and ADC strobe
now run in Icarus beside the search's gates (``benches/search_bench.v``), so
only the code edges reach the analog side. The ADC's twelve bits were then
still worth 11.6 Newton iterations a time point, because a bit that flips
between iterations keeps the solution from converging. The bits are now
0.1 uV high, within vntol, and the iterations fell to 3.9 a point and the run
to about 18 s of ngspice time.

Icarus 13 can return 1 from ``$isunknown`` on a concatenation such as
``{code, range}`` whose bits are all known, while it is right on a variable
or a function argument. The reset test therefore passes each output to a
function first.

The model check's first testbench did not compile, because ``table`` is a
Verilog keyword. Its array of levels is now named ``levels``.

On made-up tables whose coarse steps wander by 40% (a coarse INL of about
3 LSB), offsets near 3.4 mV ended at fine code 0 or 255 with up to 12.6 fine
LSB of residual, because the window of coarse codes 97 to 158 leaves only
about 1.4 coarse steps to spare. The model's draws stay far from such an INL,
and every draw of the check ended within 1 LSB, but a coarse INL of a step
or more near codes 97 and 158 would use up that margin.

The first clean CI run with the search failed one run of ``search_fine``
(ss_hot) on "time reversal in Icarus Shim VPI". d_cosim runs Icarus forward
only once an analog step is accepted, and when Icarus then produces an output
inside that step it cuts the next step back to the output's time. Here an
analog step of 0.7 us passed a clock edge, Icarus ran on to the edge, and the
step that followed was cut by ngspice itself to a time before it, which
Icarus cannot run back to. A triangle source with its corners on every
rising clock edge (``Vedges``) now ends an analog step on each edge, where the
search's outputs change, and the same corner ran clean.

The datasheet's plot from the run at bbe3c60 showed the DAC at code 0, not
128, through the first coarse trial of both search benches. d_cosim passes on
no output change at time 0, and the bench held the search in reset from time
0, so the reset code never reached the DAC's pins, and the start did not
change the code. The first trial at +2.2 mV then read code 0 and kept the top
bit, the coarse search ended at 128 instead of 105, and only the fine range,
whose reach covered the error, brought the residual to 0.38 fine LSB. At
-10 mV the first bit is kept either way. The bench now asserts the reset at
0.1 us, and the coarse search at +2.2 mV at tt reads 128, 64, 96, 112, 104,
108, 106, 105 and 106 before the fine range ends at 37 (0.379 LSB). All ten
runs at the five corners were run again with ``signoff sim`` after the
change; their residuals are those of the run before within 0.001 LSB, except ss_hot at +2.2 mV
(0.560 fine LSB at code 23 against 0.610).

In that run the planted field fault (``binary_cell_unit_short``) made the
model bench's search check try 4.9 million cases at tt, 8 minutes of Icarus
and a 213 MB results file. A pair of codes whose step is under an ADC count
(the fault's missing codes) swaps the order of its two distances at every
count, and the check tried each one. It now tries comparison thresholds only
within 32 counts of mid-scale, or where a reading clips. Further out either
code of the pair leaves more than 1.9 coarse steps (32 counts against at most 16.3 a step), so the check fails there
whichever is kept. The fault's tables now give 127,930 cases, and the
nominal tables at tt the same 41,614 as before.

ngspice's ``tf`` analysis refuses to run when a ``save`` line limits the
saved vectors ("no data saved for transfer function analysis"), so the
supply rejection deck saves everything; it holds only an operating point and
two AC points.

CPU for the search
------------------

The search adds its flow (about 2.4 core-minutes), its logic bench and fault
(about 0.5), the two transistor search benches at five corners (about 4), the
supply rejection and power-down benches (about 2) and the model check to
``.ci/run``, some 10 core-minutes against the 12 left at commit a61aab8. To
keep a margin, two benches lost time that their figures did not need. The
``correct`` and ``macro_correct`` benches hold each code for 10 us instead of
20 us, and read the same 12.4551 mV at tt. The ``range_change`` bench's
largest time step went from 20 ns to 50 ns, which halves its time (57 s to
28 s of ngspice time at ff_hot). Its figures move a little upward with the
step, 0.976 mV, 0.990 mV and 1.004 mV at 20 ns, 50 ns and 100 ns at ff_hot,
and the settling time 19.33 us, 19.36 us and 19.37 us, so the coarser step
reads slightly pessimistic.

That run used 130.9 core-minutes in 70.0 wall minutes, of which the fault's
search check above was about 8. The AC sweeps of the ``mirror_pm`` and
``loop`` benches went from 20 to 10 points a decade, which halves their
points; the phase margins moved by 0.07 degrees at most, all downward
(``mirror_pm_deg`` 63.37 to 63.35 degrees at ss_cold, ``loop_stability``
72.43 to 72.40 and ``mirror_stability`` 63.30 to 63.27 degrees at ss_cold).

CPU of .ci/run with the search
------------------------------

``.ci/run`` on a clean clone of commit bbe3c60, held to two cores
(``taskset -c 0,1``, empty HOME, the shared lock beside the clone), passed
and used 146.1 core-minutes in 73.9 wall minutes, 26.1 over the budget. The
run before it, at d8bb547 with the search check's 8-minute fault run and the
denser AC sweeps, used 130.9. Benches that neither run changed took 20% to
30% longer than in the run at a61aab8 (107.8 core-minutes): by
``scripts/run_times.py``, transfer 78.9 against 61.5 folder-minutes, model
18.0 against 11.0 (about 1 of it the search check), vi_ratio 12.0 against
10.1, and mirror_pm 7.1 against 6.0 although it now has half the AC points.
The shell's own count of processor time rose in step (142 minutes of user
time against 105), so the processors did less work a minute than in that
run. The work that this change adds is about 11 folder-minutes (search_fine
3.2, search_coarse 1.7, search_flow 2.9, the search's logic bench and fault
0.5, supply_rejection 0.7, power_down 0.9 and the model's search check about
1), against about 4 saved. The run at b8760fc, after the search benches'
reset was moved off time 0, used 137.6 core-minutes in 69.7 wall minutes.
The overrun stays on the pending list as
``ci_time``. Not tried yet: running the small configurations after the whole
DAC instead of beside it, so that two cores never hold three simulations.

The run at 45bedd2, whose change touched only documents and a bench comment
and which gave every figure of the run at b8760fc again, used 188.0
core-minutes in 95.1 wall minutes on two cores; its transfer bench took
102.5 folder-minutes (``scripts/run_times.py``) against 78.9 at bbe3c60, so
the same work ran about a third longer on this host.

``scripts/run_times.py`` first gave the search benches 330 minutes each,
because a run folder holds a link to the search's compiled Verilog
(``cosimNNNN``), whose time is that of the build. It now leaves links out.

