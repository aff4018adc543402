.. written by scripts/yield.py (make yield) at commit bccdbe60195a, do not edit

Offset-correction yield
=======================

The yield is the share of mismatch draws of the Verilog-A model that meet every requirement below. We run 10,000 draws at each of the 5 corners, each draw a model instance in ngspice with its own cell currents.

Method
------

Each corner starts from the model's own characterisation there (the ``model`` bench), which gives the nominal current and output conductance of the 19 cells in both ranges. A draw scales every cell current by a common factor, shared by the cells of one range, and by the cell's own residual. Both are Gaussian, and their spreads come from the field's 20 fixed-seed mismatch samples at the same corner (the ``array`` bench of the current-cell field alone, extracted).

In each sample the common factor is the total cell current over the nominal total, and a cell's residual is its current over its nominal current, divided by that factor, less one. Mismatch of a cell of n units falls as 1/sqrt(n), so we multiply each residual by sqrt(n) and pool the 19 cells of every sample into one unit spread per range. The residuals of one sample sum to zero when weighted by the nominal currents, so the sum of squares is divided by 20 x 18 = 360 degrees of freedom. That leaves the unit spread uncertain by about 4% (one standard error). The common spread rests on 20 values and is uncertain by about 16%. A cell's coarse and fine residuals, and the two common factors, are drawn with the correlation seen in the samples. The drawn residuals are moved to the same zero weighted sum, and the output conductances keep their nominal values.

The field's bench holds the reference units, but not the OTA's offset or the mismatch of the resistor string, so the model's full-scale spread is that of the field alone. The comparison with the transistor samples below shows how much is left out.

Every deck holds 500 draws and the nominal model, each instance with its own ``.model`` card and its own bridge of four 5 kOhm arms. A DC sweep steps the code from 0 to 255 through behavioural sources on the code pins, first in the coarse range and then in the fine. DNL, INL and missing codes come from ``measure/transfer.py`` against the end-point line. A draw passes when every row of this table holds. The limits are the specification's.

==============================================================  ===============
Figure                                                          Limit
==============================================================  ===============
correctable offset, smaller of +V(255) and -V(0), coarse range  at least 10 mV
codes whose step is not positive, both ranges                   at most 0
largest \|DNL\|, both ranges                                    at most 0.5 LSB
largest \|INL\|, both ranges                                    at most 1 LSB
==============================================================  ===============

Yield
-----

The columns of failing draws count each requirement on its own, so a draw can appear in more than one. The DNL columns are each draw's largest \|DNL\| of the worse range in LSB, and ``doc/yield_dnl.csv`` holds its histogram. The nominal columns are the model without mismatch.

=======  =====  =========  ============  ========  ========  ===============  ==========  ===========  =======================  ===========
Corner   Draws  Yield (%)  Missing code  DNL fail  INL fail  Correction fail  DNL median  DNL largest  Nominal correction (mV)  Nominal DNL
=======  =====  =========  ============  ========  ========  ===============  ==========  ===========  =======================  ===========
tt       10000  100.00     0             0         0         0                0.1584      0.3892       12.455                   0.0137
ss_cold  10000  100.00     0             0         0         0                0.1930      0.4788       15.141                   0.0226
ss_hot   10000  100.00     0             0         0         0                0.1403      0.3775       10.678                   0.0142
ff_cold  10000  100.00     0             0         0         0                0.1966      0.4979       14.907                   0.0132
ff_hot   10000  100.00     0             0         0         0                0.1415      0.3753       10.512                   0.0092
=======  =====  =========  ============  ========  ========  ===============  ==========  ===========  =======================  ===========

The spreads drawn at each corner, relative to the nominal current, were these.

=======  ================  ==============  ===========  ==================  ================  ===========
Corner   Unit, coarse (%)  Unit, fine (%)  Correlation  Common, coarse (%)  Common, fine (%)  Correlation
=======  ================  ==============  ===========  ==================  ================  ===========
tt       1.270             1.600           0.997        0.1520              0.1715            0.387
ss_cold  1.441             1.949           0.994        0.1596              0.1990            0.445
ss_hot   1.140             1.406           0.997        0.1475              0.1561            0.321
ff_cold  1.482             1.969           0.997        0.1612              0.2009            0.485
ff_hot   1.168             1.420           0.998        0.1475              0.1575            0.348
=======  ================  ==============  ===========  ==================  ================  ===========

``doc/yield_draws.csv`` keeps these spreads and, for each corner, the draw with the largest DNL, as every cell's current relative to the nominal one in both ranges. The ``model`` bench runs the offset search on that draw and on further draws from these spreads.

=======  ==========  =================  ===============
Corner   Worst draw  DNL, coarse (LSB)  DNL, fine (LSB)
=======  ==========  =================  ===============
tt       484         0.3047             0.3892
ss_cold  4103        0.3316             0.4788
ss_hot   7331        0.2951             0.3775
ff_cold  77          0.3881             0.4979
ff_hot   2961        0.2980             0.3753
=======  ==========  =================  ===============

Model against transistors
-------------------------

The whole DAC on transistors, with the field extracted, ran 20 fixed-seed mismatch samples at tt in the sign-off run whose values are in ``build/signoff/catchzero/spec/values.csv`` (signoff 1.6c, checkout at commit a61aab85888c). All 25 committed circuit and bench files that its report hashes equal those of this commit.

The table holds each sample's largest \|DNL\| in LSB against the model's 10,000 draws at tt. The last column is the share of draws above the largest transistor sample.

===========  ===================  =============  ================  ==========  ====================  ==============  ===============
Range        Median, transistors  Median, model  90%, transistors  90%, model  Largest, transistors  Largest, model  Model above (%)
===========  ===================  =============  ================  ==========  ====================  ==============  ===============
coarse       0.1129               0.1269         0.1892            0.1843      0.1995                0.3159          5.70
fine         0.1365               0.1584         0.2328            0.2282      0.2414                0.3892          6.77
worse range  0.1365               0.1584         0.2328            0.2282      0.2414                0.3892          6.77
===========  ===================  =============  ================  ==========  ====================  ==============  ===============

The coarse full scale, V(255), had a spread (one standard deviation) of 0.0568 mV over the transistor samples and 0.0188 mV over the model draws at tt. The least nominal correction is 10.512 mV at ff_hot, 9.0 times the transistor spread above the limit.

Run
---

The figures come from commit bccdbe60195a with ``python3 scripts/yield.py --values build/signoff/catchzero/spec/values.csv``, which took 14.3 minutes with at most 2 simulations at a time.
