Regenerative latch memory of the last decision
==============================================

1. Failure
----------

With a constant input of a few millivolts the regen_latch decisions
alternate. On the latch testbench (1.4 kohm sources, loaded by a second
regen_latch and 2 fF), four successive cycles with a constant -3 mV input
were decided as follows.

========  ==============
Corner    Decisions
========  ==============
tt        1, 0, 1, 0
ss_cold   0, 0, 1, 0
ff_hot    1, 0, 1, 0
========  ==============

A constant 5 mV input of either sign was decided correctly on every cycle at
ff_hot. The previous 23-device cell, which reset its pair drains to DVDD,
gave the same 1, 0, 1, 0 at ff_hot with -3 mV.

2. Cause
--------

Each decision leaves a memory of between 3 and 5 mV, referred to the input,
that favours the opposite decision on the next cycle. The source has not
been isolated. The pair drains start the next decision 13 mV apart at
ss_cold (0.604 V against 0.591 V), but the previous cell shows the same
memory without that difference, which points to the load of the output
stage on the latch nodes.

3. Status
---------

In the slice, L1 sees the core outputs after the core has regenerated, and
L2 sees the full-swing L1 outputs, so a few millivolts of memory does not
change a decision there. A test input whose sign alternates every cycle
agrees with this memory and hides it. The chain testbench therefore holds
each sign of its 5 mV input for two cycles, and it decided correctly at tt,
ss_cold and ff_hot at 500 MS/s and at tt at 1 GS/s.
