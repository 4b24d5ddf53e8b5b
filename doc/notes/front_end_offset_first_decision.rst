=================================================
Front end: offset of the first decision at ff_hot
=================================================

1. Failure
==========

With the offset bench judging the first decision at trips 1, 8 and 15
(schematic, code 8, 30 fixed-seed mismatch samples at ff_hot), every offset
row is missed. The table lists the figures.

=======  ============  ===========  ===========  ====================
Trip     Common mode   Mean         Sigma        Beyond +-30 mV
=======  ============  ===========  ===========  ====================
1        0.675 V       -6.3 mV      10.7 mV      1 of 30
8        0.70 V        -3.1 mV      13.1 mV      2 of 30
15       0.725 V       -3.3 mV      13.2 mV      2 of 30
=======  ============  ===========  ===========  ====================

The limit is 10 mV sigma. A run of 3 samples at tt gave 6.6, 4.6 and 6.1 mV
at trips 1, 8 and 15. ss_cold was not run. The trip 8 figure agrees with the
13.2 mV that the review of the first circuit found at ff_hot over 300 samples
once the first decision was read.

2. Cause
========

Not split by device group yet. The earlier reading of the second decision
hid part of the spread, because the second decision carries the memory of the
first at the same input (design note on the threshold moved by the last
decision). At ff_hot the preamplifier gain is lowest, so the cross-coupled
pair and the first latch weigh most.

3. Fix
======

None in the benches. The offset is to be split by device group, with mismatch
on one group at a time, before any device is resized.
