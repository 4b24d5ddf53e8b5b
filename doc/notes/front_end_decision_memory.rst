===============================================
Front end: threshold moved by the last decision
===============================================

1. Failure
==========

The memory bench (schematic, code 8, common mode 0.70 V, no mismatch) bisects
the first decision that follows a full-scale decision of each polarity. The
two thresholds differ by more than the 1 mV limit of the decision_memory row.
The table lists the difference at each trip point.

=========  ==========  ==========  ==========
Corner     Trip 1      Trip 8      Trip 15
=========  ==========  ==========  ==========
tt         2.00 mV     2.00 mV     2.25 mV
ff_hot     0.94 mV     1.25 mV     1.25 mV
=========  ==========  ==========  ==========

The bracket is 0.25 mV at tt and 0.31 mV at ff_hot, so each difference is
known to about 0.3 mV. Every threshold after a positive decision is the lower
one, so a decision makes the next decision of the same sign easier. ss_cold
was not run.

With mismatch the memory is larger. The resolve bench at ff_hot with five
mismatch samples (``make resolve-seeds``) places each small input 5 mV (or up
to 0.75 mV less) beyond the slice's first-decision threshold, after the
opposite full scale. In four of the five samples one small input at one trip
point decided wrong, with the core swung 27 to 250 mV the wrong way at CK
falling, so the threshold after the opposite decision had moved by more than
4 mV.

2. Cause
========

Not confirmed by a separate run. The pair drain short (XMDQ) conducts while
TRACK is low, which includes the whole regeneration phase, so the previous
decision's residue on the pair drains and the cascodes reaches the next
sampling edge. The review of the first circuit measured the same mechanism at
ff_hot with mismatch.

3. Fix
======

None in the benches. The circuit fix is to short the pair drains only in the
equaliser window at the start of tracking. The memory bench is rerun at every
corner after it.
