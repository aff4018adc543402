Design review findings
======================

The plan was reviewed before any circuit was drawn, and the first build was
reviewed again. Each finding is kept here with the test or run that now
covers it. The findings and their covering runs are kept in
``doc/findings.toml``, and ``make results`` writes both tables from the last
sign-off run, so every result names the commit and the command that made it.

Review of the plan
------------------

.. generated: first table begin
.. generated: first table end

Review after the first build
----------------------------

.. generated: second table begin
.. generated: second table end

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
