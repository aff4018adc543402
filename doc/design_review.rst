Design review findings
======================

The plan was reviewed before any circuit was drawn, the first build was
reviewed again, the plan's next steps after the brief were reviewed once
more, and the landed project was reviewed after cz_vi and cz_steer were
drawn. Each finding is kept here with the test or run that now covers it, or
with the pending key under which a later step will build it. The findings
and their covering runs are kept in ``doc/findings.toml``, and ``make
results`` writes the tables from the last sign-off run, so every result names
the commit and the command that made it.

Review of the plan
------------------

.. generated: first table begin
Written by ``make results`` (scripts/results.py) from the run of ``.ci/run`` at commit 45bedd2cc0dd, signoff 1.6c.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 22 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - 1
     - high
     - A diode-connected mirror input sits at 0.47 V at ss_cold, only 70 mV
       above the coarse string top, so the follower leaves saturation and the
       coarse full scale and range ratio collapse.
     - Active mirror input (nfet source follower from the input node to
       pbias), which lifts the input node to about 1.2 V.
     - ``correct`` and ``transfer`` at every corner. ``correct`` prints the
       follower's drain-source voltage (``vds_follower_mv``).
     - The follower keeps at least 470.2 (ss_cold) mV drain-source. Coarse
       full scale is 10.51 to 15.14 mV at the corners.
   * - 2
     - medium
     - A pfet_01v8 steering switch holds its source at 1.14 V at ss_cold,
       which leaves the unit and cascode 0.48 V at 1.62 V.
     - pfet_01v8_lvt switches.
     - ``transfer`` at every corner prints the smallest cascode and unit
       source-drain voltages (``cascode_vsd_min_mv``, ``unit_vsd_min_mv``).
     - The smallest cascode source-drain voltage is 410.8 (ss_hot) mV and the
       smallest unit source-drain voltage is 183.7 (ss_cold) mV.
   * - 3
     - high
     - The 40 pF pbias line moved by 0.3 mV is 0.5 LSB at code 255, and the
       planned recovery was too slow for a few millivolts of kick.
     - Kick budget of 0.3 mV, cascodes shielding the unit drains, the active
       input driving the line.
     - ``settling`` in both directions at every corner and with 20 samples. It
       prints ``pbias_kick_mv``.
     - The largest pbias kick is 0.006351 (ff_cold) mV. Settling takes 0.1017
       to 0.1499 us at the corners and 0.08636 to 0.1449 us over 20 samples.
   * - 4
     - medium
     - In the fine range a plain follower slews the gate line with 0.64 uA and
       starts up in about 120 us.
     - The buffer's sink slews the line (3 uA at first, 5 uA since the unit
       became a two-device stack).
     - ``startup`` in both ranges at every corner, the figure being the worse.
     - The worse range settles in 24.79 to 30.42 us (longest 30.42 (ff_hot)
       us).
   * - 5
     - medium
     - A 12.75 mV design reaches 15.4 mV at ff_cold, and OTA offset pushes the
       worst sample past 16 mV.
     - tt centred at about 12.5 mV, OTA pair of 100 um^2 a side or more.
     - ``full_scale_positive`` and ``full_scale_negative`` at every corner and
       with 20 samples. ``transfer`` prints the OTA offset
       (``ota_offset_mv``).
     - Coarse full scale is 10.51 to 15.14 mV at the corners and 12.31 to
       12.52 mV over 20 samples. The largest OTA offset of the samples is
       0.643 (tt sample 2) mV.
   * - 6
     - medium
     - The supply row read the source that also feeds the bridge (360 uA).
     - The bridge has its own source, and the DAC's vdd pin goes through its
       own 0 V source.
     - ``supply`` reads ``i(Vidd)`` only.
     - The DAC's own pin draws 28.12 uA at tt.
   * - 7
     - medium
     - At gm/ID of 16 to 22 a 16 um^2 unit gives a worst fine DNL of about
       0.48 LSB.
     - Unit of 32 um^2 (W 2 um, L 16 um) at first, now two 1.25/16 devices in
       series (40 um^2).
     - ``dnl_fine`` and ``dnl_coarse`` with 20 samples, with the field
       extracted. ``array_dnl`` on the field alone.
     - DNL over 20 samples is 0.06357 to 0.1995 LSB (coarse) and 0.08926 to
       0.2414 LSB (fine), within the rows' 0.5 LSB and the stretch rows' 0.25
       LSB. The field alone gives 0.1055 to 0.3385 LSB.
   * - 8
     - medium
     - The range ratio budget used 0.9% of its 1%.
     - Segments of 200 um^2 or more, OTA gain of 76 dB or more, mirror input
       built of the array's own unit.
     - ``range_ratio`` at every corner and with 20 samples. ``loop`` prints
       the OTA gain (``ota_gain_db``).
     - The ratio is 3.99 to 4.008 over 20 samples and 3.999 to 4 at the
       corners. The OTA gain is at least 85.76 (ss_hot) dB.
   * - 9
     - medium
     - A fault reruns its row at every corner, and the transfer and settling
       rows cost 25 runs each.
     - Each sweep and transient kept short, faults aimed at short benches.
     - The CI run time, recorded in the README.
     - ``.ci/run`` took 95.1 minutes on a clean clone.
   * - 10
     - low
     - A pfet_01v8 input pair at a 0.1 V common mode leaves the OTA tail about
       0.15 V at ss_cold.
     - The plan's fix was a pfet_01v8_lvt pair. As built, the pair is a wide
       pfet_01v8 (W/L 60, bulk on vdd) in weak to moderate inversion, because
       the degenerated load added for noise leaves an lvt pair too little
       source-drain voltage (see the design notes).
     - ``loop`` and ``correct`` at every corner. ``loop`` prints
       ``ota_gain_db``.
     - The OTA gain is at least 85.76 (ss_hot) dB, and the correction is 10.51
       to 15.14 mV over the corners.
.. generated: first table end

Review after the first build
----------------------------

.. generated: second table begin
Written by ``make results`` (scripts/results.py) from the run of ``.ci/run`` at commit 45bedd2cc0dd, signoff 1.6c.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 22 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - 11
     - high
     - The loop bench typed out its own copy of the top level and read the
       margin without the sign of the DC loop gain.
     - The loop bench's netlist is derived from ``catchzero.spice`` at build
       time (scripts/probe_loops.py). The bench prints each loop's DC gain and
       phase, and no margin when the DC gain is below 40 dB or the phase is
       more than 20 degrees from negative feedback.
     - The fault ``swapped_ota_inputs`` (OTA inputs swapped in a copy) must
       leave ``loop_stability`` without a value. ``loop`` at every corner.
     - The swapped-input fault is caught. The DC phase of the V-to-I loop
       stays within -0.01922 (ff_hot) degrees of negative feedback.
   * - 12
     - medium
     - The mirror's gate-line follower loop was held by no row, and the drawn
       field changes its load.
     - Locked row ``mirror_stability`` (60 degrees, every corner).
     - ``loop`` at every corner with the field extracted.
     - The mirror loop's margin is 63.27 to 74.55 deg.
   * - 13
     - medium
     - A range change at code 200 threw the bridge voltage the wrong way by
       2.3 mV (tt) to 2.6 mV (ss_cold) and settled in 11 to 13 us.
     - Not repaired. Three recorded attempts (a 2 us and a 24 us sense-switch
       drive, three times the mirror compensation) are in the design notes.
       The best, 0.84 mV at ff_cold with the 24 us drive, still missed one
       coarse LSB and doubled the start-up time, so it was taken back. Project
       rows ``range_change`` and ``range_change_settling`` hold what the
       design reaches, and the aim of one coarse LSB stays pending.
     - ``range_change`` at every corner, both directions.
     - The excursion is 0.9082 to 2.517 mV (aim 0.1 mV, missed and pending)
       and settling takes 8.851 to 19.36 us.
   * - 14
     - medium
     - The first corner pairing did not bound full scale (15.21 mV at ss with
       low resistance at -40 C, 10.54 mV at ff with high resistance at 85 C).
     - ss_cold pairs with low resistance and capacitance and ff_hot with high,
       in the lock.
     - Every row at the new corners.
     - Coarse full scale is 10.51 to 15.14 mV at the new corners.
   * - 15
     - low
     - The new pairing dropped the worst cases of start-up (ss, high
       resistance, -40 C) and noise (ff, low resistance, 85 C).
     - A project noise row at -40 C and 85 C at every corner, and start-up at
       ss with high resistance and -40 C in the crossings.
     - ``noise_hot_end`` (85 C at tt and the cold corners) and
       ``noise_cold_end`` (-40 C at tt and the hot corners). ``make
       crossings`` (the Crossings document).
     - Noise is 0.7666 to 0.8386 uV rms at 85 C and 0.6179 to 0.6576 uV rms at
       -40 C. The start-up figure at the crossing is in the Crossings
       document.
   * - 16
     - medium
     - The 128 reference units sat in cz_mirror apart from the cells, so a
       gradient between them moved full scale directly.
     - The reference units are part of the drawn field and spread like the
       unary cells.
     - The placement test. Full scale at every corner with the field
       extracted.
     - Full scale with the field extracted is 10.51 to 15.14 mV. Tests: 389
       passed.
   * - 17
     - medium
     - The first tile rule left unary cells 0.4 to 0.6 unit rows off centre
       and the 8-unit binary cell 68 um off centre.
     - Point symmetry about the core centre, with binary cells in mirrored
       tile pairs.
     - tests/test_placement.py: every unary cell's and the reference's
       centroid within 0.01 pitch of the core centre, binary offsets printed.
     - Tests: 389 passed.
   * - 18
     - low
     - Gate poly along the columns would turn ring dummies and the spare into
       (vdd, pbias, vdd) devices that the schematic lacks.
     - Every dummy has gate, source and drain on vdd, and the column poly is
       cut at the core edge and at the spare.
     - LVS of the field.
     - LVS pass, DRC pass.
   * - 19
     - medium
     - CI took 29 minutes on 8 cores, 122 core-minutes of them in the 25
       transfer sweeps, with more to come.
     - Fewer time steps in correct, settling and start-up, only the nodes that
       figures read saved, the transfer sweep on the KLU solver, the
       configurations run side by side, and the model's fault aimed at the
       short ``model_transfer`` bench (about half a minute a corner) instead
       of the model's own transistor sweep.
     - The CI time in the README. ``transfer`` prints its time steps.
     - ``.ci/run`` took 95.1 minutes. The transfer sweep takes 3204 time steps
       (coarse) at tt. The model fault is caught.
   * - 20
     - medium
     - No figure in the README or the review table named the commit of its
       run.
     - The tables are written by ``make results`` from the run's values,
       naming the commit and the command.
     - ``make results`` after the last CI run.
     - These tables.
   * - 21
     - low
     - vref was an ideal source in every bench, while the DAC loads it with
       3.6 uA.
     - Every bench feeds vref through 1 kOhm, standing for the reference's
       output.
     - Every bench. ``supply`` prints the vref load (``vref_load_ua``).
     - The vref load is 3.561 uA at tt.
   * - 22
     - low
     - At sf and -40 C the V-to-I follower keeps 256 mV, not the 456 mV that
       the notes gave as the least.
     - The notes give the sf figure, and sf is in the crossings.
     - ``make crossings`` (the Crossings document). ``correct`` prints
       ``vds_follower_mv``.
     - At the signed corners the follower keeps at least 470.2 (ss_cold) mV.
       The sf figure is in the Crossings document.
.. generated: second table end

Review of the plan after the brief
----------------------------------

The third review read the plan's steps after the brief: the transfer by
superposition, the CPU budget, the drawn blocks and their assembly, the offset
search and the supply rejection. Findings 25, 29 and 30 are covered by the
search's logic, model and transistor benches and by the supply rejection bench.
A finding on a part that is not built yet names its key in
``signoff/pending``, and ``make results`` stops if that key is not on the list.

.. generated: third table begin
Written by ``make results`` (scripts/results.py) from the run of ``.ci/run`` at commit 45bedd2cc0dd, signoff 1.6c.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 22 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - 23
     - high
     - The fault planned against superposition (a unit on its neighbour's
       track) cannot fail. Every steering pair adds its cell's current to one
       side or the other, so a fault that only moves or crosses wires keeps
       the output a sum of cell currents and the formed codes exact.
       Exchanging gn0 with gn15 is no better.
     - The transfer bench also applies codes 15, 85, 127, 170 and 255 directly
       in each range and prints their largest difference from the formed
       values (``superposition_check_lsb``, 0.02 LSB or less at the five
       nominal corners). The planted fault makes one thermometer gate in a
       copy of the decoder's transistor netlist take a lower-nibble bit.
     - The fault ``thermometer_gate_takes_lower_bit`` in CI's fault check,
       aimed at the row ``superposition_check``.
     - The direct codes differ from their formed values by 0.0003911 to
       0.004895 LSB, and the fault is caught.
   * - 24
     - high
     - The CPU budget left out that a fault reruns its row at every corner. A
       fault on the model bench reruns its five transistor sweeps, about 35
       core-minutes, which would take CI past its 120 core-minutes.
     - No fault is aimed at the model bench, and the budget counts the reruns
       of every fault.
     - ``.ci/run`` prints its core-minutes and wall minutes at its end.
       ``ci_cpu`` stays in signoff/pending until a clean run uses 120
       core-minutes or less.
     - ``.ci/run`` used 188.0 core-minutes in 95.1 wall minutes on a clean
       clone.
   * - 25
     - high
     - An offset search that keeps a bit whenever the PGA output is above
       mid-scale truncates. It ends one code below the cancellation point with
       a residual of up to a whole step (1 + DNL LSB), so the 1 LSB residual
       row would fail on a correct design.
     - The search reads the ADC's code (``sample[11:0]`` with
       ``sample_valid``) and rounds. A trial bit stays when the sample lies
       beyond mid-scale offset by half the present range's step, about 7
       counts coarse and 2 fine, which keeps the residual below about 0.9 LSB
       at a DNL of 0.33.
     - The search's RTL on the model's transfer in the ``model`` bench, at
       offsets 0.01 ADC count either side of every decision threshold and on a
       0.2 mV grid to plus and minus 16 mV, over 22 draws a corner with the
       yield run's worst-DNL draw among them (rows ``search_model_residual``
       and ``search_model_outside``). The search's own testbench
       (``search_logic``, row ``search_bench``), which the planted truncating
       search (fault ``search_truncates``) fails. The search's gates on
       transistors (``search_fine_residual``, ``search_coarse_residual``).
     - On the model the search leaves 0.6812 to 0.8598 LSB, with 0 cases
       beyond the correctable range not ending at code 0 or 255. On
       transistors it leaves 0.186 to 0.5604 LSB at +2.2 mV (fine) and 0.0283
       to 0.5533 LSB at -10 mV (coarse). The testbench has 0, and the
       truncating search is caught.
   * - 26
     - high
     - The assembly's LVS could never match. The schematic holds the project's
       own 43-cell synthesis of the decoder, while the layout holds the flow's
       49-cell routed netlist with its buffers.
     - One gate netlist for every view. The benches' decoder SPICE is written
       from the flow's final netlist, and its generator is committed with it.
     - tests/test_decoder_netlist.py compares the committed netlist
       (netlist/cz_decoder.spice and .v, written by ``make decoder-netlist``
       from the flow's routed netlist) with the routed one, fill and tap cells
       aside. The benches and the logic bench read that netlist, and the
       macro's LVS (``catchzero_macro``) compares the routed decoder in the
       drawn macro with it.
     - The macro's LVS is pass and its DRC pass. Tests: 389 passed.
   * - 27
     - medium
     - A drawn block's own row cannot see its placement, because extraction is
       capacitance only and SPICE mismatch has no position. A string or an OTA
       quad drawn off centroid would pass, the planned steering row was a DC
       drop that capacitance does not move, and a mirror row with a bench
       capacitor would miss the follower and the field.
     - A centroid test on each block's placement table (string, divider, input
       quad). The steering row is ``steer_charge_fc``, the charge injected per
       gate edge, at most 1.2 times its schematic value. The mirror row's deck
       holds the extracted field and V-to-I follower in both ranges.
     - tests/test_vi_placement.py on the string and divider of cz_vi, and the
       row ``vi_ratio``. The row ``steer_charge_fc`` of cz_steer.
       tests/test_ota_placement.py on the OTA's input quad and load row, and
       the row ``ota_offset_mv``. The row ``mirror_pm_deg`` of cz_mirror,
       whose deck holds the extracted field, the extracted V-to-I block and
       the drawn mirror in both ranges.
     - The coarse-to-fine ratio of cz_vi is 3.989 to 4.007 and the steering
       charge is 0.9127 to 6.573 fC. The OTA's offset is 0.004326 to 0.788 mV
       over 20 samples, and the gate-line loop keeps 63.35 to 74.6 deg in
       cz_mirror's own deck. Tests: 389 passed.
   * - 28
     - low
     - ``ota_offset_mv`` was planned at 3 mV, twice the 1.5 mV that the offset
       budget gives the OTA.
     - The row is 1.5 mV.
     - The row ``ota_offset_mv`` of the drawn OTA's own configuration.
     - The drawn OTA's offset is 0.004326 to 0.788 mV over 20 samples and
       0.006261 to 0.01489 mV at the corners.
   * - 29
     - low
     - The search's wait after a range change was sized from the typical 13
       us, while the 20 us row measured 17.9 us at ff_hot.
     - The wait is sized from the row's limit.
     - The search's ``WAIT_RANGE`` of 21 cycles at 1 MHz (the 20 us limit plus
       one ADC conversion), held by its testbench (``search_bench``), and the
       transistor search bench at +2.2 mV, which changes range, at every
       corner with ff_hot among them (``search_fine_residual``,
       ``search_fine_range``).
     - A range change settles in 8.851 to 19.36 us. After the range change the
       search leaves 0.186 to 0.5604 LSB and holds the fine range at every
       corner (1).
   * - 30
     - low
     - The supply row is the DAC's own figure, but the bridge's offset follows
       vdd while the correction follows vref. At 10 mV of offset an 18 mV
       change of supply moves the residual by one coarse LSB.
     - A datasheet note, and AB-1 reruns the search after a supply change.
     - The ``supply_rejection`` bench (row ``supply_rejection``, 80 dB at DC,
       and the 1 kHz figure) at every corner, and the datasheet's note on
       supply changes in its section on noise, supply, reference and
       stability.
     - The DAC rejects its own supply by 95.63 to 107.5 dB at DC and 76.97 to
       80.3 dB at 1 kHz.
   * - 31
     - low
     - Dropping a drawn block's estimated wire loads would also drop the route
       loads between blocks (pbias, pcas, c0 to c18), which lie in no block.
     - The route loads stay as estimates in the top netlist until the
       assembly's extraction replaces them, and an estimate below its
       extracted value is raised.
     - The datasheet's table of route capacitance (section Routes between the
       blocks), from the extracted macro of the same run (``make datasheet``).
       The row ``macro_correction`` runs the whole macro extracted at every
       corner.
     - The whole macro extracted corrects 10.51 to 15.14 mV. The datasheet
       compares each estimate with its extracted route.
   * - 32
     - high
     - On the model bench's own transistor sweep at b224584 (0.5 us a code),
       forming every code from the 20 basis codes missed by up to 0.038 LSB
       (fine, tt) and 0.057 LSB over the samples, and basis codes held 0.5 us
       each left code 15 0.5 LSB off in the fine range. Both are settling
       tails, not a failure of superposition, so a 0.02 LSB row on that sweep
       would fail on a correct design.
     - The transfer bench holds each applied code 4 us or more, and
       ``superposition_check_lsb`` stays at 0.02 LSB. The model bench's
       ``superposition_error_lsb`` row, 0.1 LSB, bounded its own sweep's tails
       until that bench's transistor run, too, was cut to the basis codes and
       five direct codes held 4 us each; the row now holds those direct codes
       at the model bench's looser tolerance. The settling bench also prints
       the fine range's full-scale settling time.
     - The rows ``superposition_check`` (five nominal corners) and
       ``superposition_error`` (five corners), and the settling bench's
       ``settle_fine_us``.
     - The direct codes differ from their formed values by 0.0003911 to
       0.004895 LSB, and the model bench's direct codes by 0.006622 to 0.0364
       LSB. The fine range settles in 0.1336 to 0.224 us at the corners.
.. generated: third table end

Review after cz_vi and cz_steer were drawn
------------------------------------------

The fourth review ran the landed project with three leaves drawn at held-back
cases and crossings, and read the plan's sections on the unit's size and the
correction's temperature drift. Findings 34, 36 and 37 concern the offset
search, and its flow bench and the search check in the model bench cover them.
Like the others, the table is written by ``make results`` from a whole
sign-off run.

.. generated: fourth table begin
Written by ``make results`` (scripts/results.py) from the run of ``.ci/run`` at commit 45bedd2cc0dd, signoff 1.6c.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 22 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - 33
     - high
     - A unit 1.5 times larger makes the gate line 1.5 times larger. With
       nothing else changed, ``mirror_stability`` drops from 64.7 degrees to
       about 56 to 58 degrees at ss_cold, and wherever the OTA's slew or the
       step across the compensation resistor sets pbias's slope, the
       range-change excursion grows with the units' gate area, from 3.25 mV to
       about 4.9 mV at ff_cold against 3.5 mV. A larger sink restores the
       margin but raises the excursion, and a larger compensation slows
       ``range_change_settling`` past 20 us.
     - The unit's spread is lowered by gm/ID at the same gate area first (a
       series stack of two devices within the follower's and the unit's
       headroom, see finding 41), and area is added only if that falls short.
       The unit shape, the sink, the compensation and the range-change slope
       are settled in one schematic sweep of the four rows at their worst
       corners before the field is redrawn, with the slope bounded at its
       source if needed.
     - The rows ``mirror_stability``, ``range_change``,
       ``range_change_settling`` and ``startup_fast_ramp`` at every corner
       with the redrawn field extracted. The schematic sweep goes into the
       design notes.
     - The mirror loop's margin is 63.27 to 74.55 deg in the whole DAC and
       63.35 to 74.6 deg in the drawn mirror's own deck. A range change throws
       the bridge voltage 0.9082 to 2.517 mV the wrong way and settles in
       8.851 to 19.36 us, and a fast supply ramp starts up in 25.23 to 34.42
       us.
   * - 34
     - medium
     - The plan let CI grow to 150 core-minutes once the assembly and the
       search were in, easing its own budget of 120, and priced the search's
       model check on a grid of 0.1 fine LSB over 32 mV, about 13,000 ngspice
       searches for each draw and corner.
     - The budget stays at 120 core-minutes. The search's model check runs the
       search's RTL in Icarus against each draw's code table, at bridge
       offsets just either side of every decision threshold, which is exact
       and takes well under a core-minute.
     - The core-minutes that ``.ci/run`` prints on a clean clone. The search
       check inside the ``model`` bench, whose Icarus run and sweep of 22
       draws add about 6 s to 8 s of CPU a corner.
     - ``.ci/run`` used 188.0 core-minutes on a clean clone. On the model the
       search leaves 0.6812 to 0.8598 LSB.
   * - 35
     - low
     - The plan sized the OTA for an offset sigma of 1 mV, while
       ``ota_offset_mv`` holds 1.5 mV on each of 20 samples. Such an OTA
       passes that with a probability of 0.866^20, about 6%.
     - The OTA is sized for 0.5 mV rms. The OTA as built measures 0.42 mV rms,
       and 0.82 mV at worst over 20 samples at tt.
     - ``ota_offset_mv`` over 20 samples and at every corner, in the drawn
       OTA's own configuration.
     - The drawn OTA's offset is 0.004326 to 0.788 mV over 20 samples and
       0.006261 to 0.01489 mV at the corners.
   * - 36
     - low
     - The search's slack rows were planned at one corner only, so hold at the
       fast corner would go unchecked.
     - The rows are printed once from the flow's own timing at the kit's slow
       and fast Liberty corners with the 5% derate, as the decoder's flow
       does.
     - The search's flow bench (``search_flow``) and its rows
       ``search_routing``, ``search_setup`` and ``search_hold``, timed at the
       kit's slow and fast Liberty corners with the 5% derate.
     - The routed search has 0, setup slack 787.9 ns and hold slack 0.2539 ns.
   * - 37
     - low
     - A fixed half step is exact at one corner only. At ss_cold with low
       resistance a coarse step is 16.3 counts, so a 7-count half step is 0.43
       LSB, and a step whose DNL is above 0.43 LSB leaves more than 1 LSB of
       residual although its DNL row holds.
     - Each range's search ends by sampling its final code and the code above,
       and keeps the one nearer mid-scale. That bounds the residual by half
       the actual step plus half a count at every corner.
     - The search check in the ``model`` bench over 22 draws at every corner,
       ss_cold among them, with the yield run's worst-DNL draw applied to each
       corner's own card (row ``search_model_residual``).
     - On the model the search leaves 0.6812 to 0.8598 LSB, against half the
       actual step plus half a count.
   * - 38
     - low
     - The ``vi_ratio`` bench held cz_vi's output, the mirror input, with an
       ideal source at vdd - 0.6 V instead of loading it with the next stage.
     - The bench loads cz_vi's output with the field's 128 reference units and
       their cascodes and with the mirror's active input, as in the DAC. The
       field comes from its schematic and the mirror extracted, since it is
       drawn. The cell outputs go through the steering switches into the
       bridge, and a 0 V source between the field and cz_vi carries the
       reference current.
     - ``vi_ratio`` (20 samples at tt) and ``vi_ratio_corners`` (five corners)
       in cz_vi's own configuration.
     - The coarse-to-fine ratio is 3.989 to 4.007 over 20 samples and 3.999 to
       3.999 at the corners.
   * - 39
     - low
     - The yield document, which is generated, named a path of the machine
       that it ran on and said that it was written with uncommitted changes to
       other files.
     - Every generator of a committed document names the run by its commit and
       command, gives a path argument relative to the project's root or by its
       file name, and stops with a message when tracked files other than its
       own outputs have uncommitted changes.
     - tests/test_generated.py reads the generated part of every committed
       document and fails on an absolute path or on a generator's stamp of
       uncommitted changes, and checks itself on made-up documents that must
       fail and must pass.
     - In the run, 389 passed: the four expected failures were the old yield
       files and datasheet. ``make yield`` at commit 87cbdf8 and ``make
       datasheet`` after it rewrote them from a clean tree, and the expected
       failures left the test with them.
   * - 40
     - low
     - The README's results table gave ``lock n/a`` for every configuration,
       because the run that it came from had no shared lock beside its clone.
     - The table comes from a clean run with the shared lock beside the clone,
       as CI has it.
     - ``make results`` after such a run. The lock column of the README's
       results table.
     - The lock check is pass for the whole DAC, pass for cz_array, pass for
       cz_vi and pass for cz_steer.
   * - 41
     - medium
     - The plan's fallback units of 2/24 and 1/32 cannot be simulated, because
       the kit's combined model set, which the sign-off uses, bins pfet_01v8
       only up to L = 20 um. On the field's schematic at tt over 20 samples, a
       1.6/20 unit (the same 32 um^2 at a W/L 1.56 times lower) left the fine
       DNL where it was (0.205 against 0.206 LSB rms), because the fine range
       sits in weak inversion, while two 1/16 in series gave 0.133 LSB coarse
       and 0.172 LSB fine, and 2.4/20 (48 um^2) gave 0.157 and 0.168.
     - The unit is a series stack with the least gate area that meets the
       target (about 40 um^2, two 1.25/16), and its area grows only as far as
       the fine range needs.
     - The ``array`` bench's 20 samples on the new unit (``array_dnl``). The
       stretch rows ``dnl_coarse_stretch`` and ``dnl_fine_stretch`` on the
       whole DAC.
     - The field alone gives 0.1055 to 0.3385 LSB over 20 samples. The stretch
       rows read 0.06357 to 0.1995 LSB (coarse) and 0.08926 to 0.2414 LSB
       (fine) over 20 samples, against 0.25 LSB.
.. generated: fourth table end

The OTA change
--------------

The OTA as built differs from the plan. Its pair is a pfet_01v8 (W 240 um,
L 4 um, bulk on vdd, 5.3 uA a side) over a source-degenerated lvt mirror load,
and it draws 14.4 uA instead of 5 uA, which the noise limit needed (see the
design notes). The change was first checked by plain ngspice runs at the
crossings outside CI. Those runs were not kept, so their figures are no longer
quoted here. ``make crossings`` now runs the loop, correction, start-up and
transfer benches at the crossings and writes the Crossings document, which
names its commit.
