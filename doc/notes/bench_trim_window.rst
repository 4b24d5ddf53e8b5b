=============================================
Benches: trim probes too close for a bad DAC
=============================================

1. Failure
==========

In the sign-off run of revision e35ce12 (schematic), with the planted fault
that swaps trim DAC weights 4 and 8, the trim bench
stopped with an error instead of printing a failing step: at trip 1, code 7,
the zero crossing lay 10 mV beyond the measured inputs, which the measurement
refuses to extrapolate. A fault that only crashes a bench is not a catch.

2. Cause
========

The two probes of each code sat 5 mV either side of the threshold that a
working DAC gives. The swapped weights move codes 4 to 11 by 16 mV from it,
which is more than the probes plus the 10 mV that the fit may reach beyond
them.

3. Fix
======

The probes now sit 15 mV either side of the expected threshold and the
settling inputs 45 mV below it, so a threshold up to 25 mV from its expected
place is measured, and both probes follow a low decision as before. A
weak-inversion estimate puts the pairs within about 2% of linear over
+-15 mV. That estimate was not checked by a separate run.
