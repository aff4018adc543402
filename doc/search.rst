Offset search
=============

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
