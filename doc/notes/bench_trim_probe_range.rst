=====================================================
Benches: two-probe trim thresholds against decisions
=====================================================

1. Observation
==============

The trim_step row was judged from the trim bench's two-probe thresholds. At
tt (schematic, no mismatch, front end as of commit 402b308) these were compared
at codes 0, 7, 8 and 15 with thresholds bisected by the first decision in a
separate decided-threshold bench. The table lists both, against each trip's
ideal level.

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

The decided range from code 0 to code 15 was 70.5 to 71.5 mV, against 61.9 to
62.5 mV from two probes, so the two-probe step was about 12% low. On the front
end of revision 9f19299 at ff_hot the decided thresholds at codes 0, 7, 8 and
15 were +40.5, +3.1, -2.1 and -39.5 mV at every trip (80 mV, 5.3 mV a step),
while the two-probe steps read 4.14 to 4.80 mV. The row passed at ff_hot
although the decided step was beyond its 5 mV limit.

2. Cause
========

The probes read the core's track-phase output 20 ps before the sampling edge
and extrapolate a straight line through two inputs up to 30 mV apart. The DAC
current also acts on the core while it regenerates, and that part of the
threshold never shows in the track-phase output. A figure built from a probe
can therefore not follow the threshold that the first latch decides on.

3. Fix
======

The trim bench now bisects the first decision of every code at trips 1, 8 and
15, one slice for each of the 48 pairs, with a 0.15 mV bracket. trim_step is
judged from these decided steps, and the two-probe method and the separate
decided-threshold bench are removed. The results are in section 4.

4. Results
==========

The decided trim bench at tt (schematic, no mismatch, revision d48305c) gave
steps of 4.80 to 5.10 mV at every trip, so trim_step is missed at tt. The
table lists the ranges.

=====  ==============  ==============  ==============
Trip   Code 0          Code 15         Range
=====  ==============  ==============  ==============
1      37.12 mV        -36.38 mV       73.5 mV
8      36.98 mV        -36.23 mV       73.2 mV
15     37.13 mV        -36.37 mV       73.5 mV
=====  ==============  ==============  ==============

Every bracket shares one grid, so each step reads 4.80, 4.95 or 5.10 mV and
is known to 0.15 mV. The mean step is 4.9 mV. The run at ss_cold was stopped
after five of its eight points (1.2 mV bracket), when the range was 67.5 to
68.7 mV at the three trips and every first latch had decided by 1.45 periods.
ff_hot was not run with this bench.

With the planted fault that swaps the weights of DAC bits 2 and 3 (tt,
schematic, first decision read at 1.25 periods), codes 8 and 9 never bracket
at any trip, so the post script fails and trim_step is not measured. Among the
other codes the threshold falls by 24.2 to 24.3 mV from code 3 to 4 and from
code 11 to 12, and rises by 24.3 mV from code 7 to code 10.

5. DAC unit lowered
===================

A decided step of up to 5.10 mV at tt misses trim_step, and the earlier
decided runs put ff_hot near 5.3 mV. The DAC unit was lowered from 3 uA to
2.55 uA (XMP1 in the bias cell, 10.2 uA through the four units of the DAC
reference), which scales every step by 0.85. The bracket was widened at the
same time to +-30 mV with nine points (0.12 mV), so that a DAC with the
weights of two bits traded still brackets every code and the planted fault
prints failing steps instead of stopping the post script. The trim bench on
the schematic then gave steps of 3.80 to 4.15 mV at ss_cold and 4.50 to
4.73 mV at ff_hot (one signoff sim run of the working tree before the
trim DAC's steering switches were resized, 1098 s and 1307 s). The sign-off
figures at every corner are in the README's results table.
