==================================
Front end: offset spread at ff_hot
==================================

1. Observation
==============

In the sign-off run of revision 27f7b00 (schematic), the offset bench (30
fixed-seed mismatch samples, trip 8, code 8, decision read from the first
latch) gave an offset sigma of 4.7 mV at tt, 3.4 mV at
ss_cold and 9.8 mV at ff_hot. The row limit is 10 mV, so ff_hot meets it
with almost no margin, against a design target of 6.5 mV. The static
track-phase offset of the preamplifier alone was about 2.3 mV at ff_hot in the
first characterisation of the core.

2. Likely cause
===============

At ff_hot the core regenerates slowest: the pair drain short that clears the
previous decision conducts between the outputs while the core regenerates, and
a -5 mV input needed about 740 ps to reach 100 mV at the core output in the
one-slice characterisation. Near the threshold, where the bisection ends, the
core output at CK falling is then only a few millivolts, and the first
latch's own offset (a 2 um x 0.13 um input pair, about 10 mV sigma by an Avt
estimate) takes part in the decision. This has not been confirmed by a
separate run with the core output observed at CK falling.

3. Fix
======

None in this revision. A narrower or shorter-lived pair drain short, or a
larger first-latch input pair, are the candidates. Each must be checked
against the track-phase memory and the late-step rows.
