=====================================================
Benches: two-probe trim thresholds against decisions
=====================================================

1. Observation
==============

At tt (schematic, no mismatch) the trim bench's two-probe thresholds at codes
0, 7, 8 and 15 were compared with thresholds bisected by the first decision
in the trim_decided bench. The table lists both, against each trip's ideal
level.

=====  ======  ==============  ==============
Trip   Code    Two probes      Decided
=====  ======  ==============  ==============
1      0       33.10 mV        35.75 mV
1      7       4.08 mV         2.75 mV
1      8       -0.10 mV        -2.25 mV
1      15      -29.36 mV       -35.25 mV
8      0       31.00 mV        35.75 mV
8      7       2.19 mV         2.75 mV
8      8       -1.96 mV        -1.75 mV
8      15      -30.94 mV       -34.75 mV
15     0       29.45 mV        36.25 mV
15     7       0.34 mV         2.75 mV
15     8       -3.86 mV        -1.75 mV
15     15      -33.08 mV       -35.25 mV
=====  ======  ==============  ==============

The decided range from code 0 to code 15 is 70.5 to 71.5 mV, against 61.9 to
62.5 mV from two probes, so the two-probe step is about 12% low. Near the
middle codes the two agree within 2.4 mV. The decided bracket is 0.5 mV.

2. Cause
========

Not confirmed. The probes read the core's track-phase output 20 ps before the
sampling edge and extrapolate a straight line over up to 10 mV, while a
decision also includes the regeneration, the first latch and the residue of
the previous decision. The two benches also differ in history: in the trim
bench the code changes every four cycles during the run, while the decided
bench holds each code from the operating point.

3. Fix
======

The trim_step row is still judged from the two-probe figures. The decided
thresholds are printed beside them at every corner, so a change that moves the
two apart is seen. At tt a decided step of about 4.7 mV stays inside the 3 to
5 mV limits.
