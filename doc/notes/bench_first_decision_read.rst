==========================================
Benches: first decision read too early
==========================================

1. Failure
==========

The offset and memory benches first read the first latch at 1.25 periods
(2.5 ns at 500 MS/s), a quarter period after the bench clock falls. At
ss_cold every offset sample stopped with "first latch undecided": the latch
outputs differed by 0.45 to 0.74 V against the 0.54 V that counts as a
decision, and the memory bench failed the same way (0.39 V at trip 1). The
runs were one ``signoff sim`` each of the offset bench with two samples and
of the memory bench, schematic, ss_cold. The resolve bench, whose bisection
read at the same instant, passed there with 0.62 V, so it was close to the
same edge.

2. Cause
========

The slice clock buffer delays the core clock by 0.33 ns at ss_cold against
about 0.22 ns at tt, so CK falls at the core at 2.33 ns. Near its threshold
the first latch then has less than 0.2 ns to regenerate before the read.

3. Fix
======

The first decision is read at 1.75 periods (n + 1.75 in the memory bench),
while the first latch still holds it and before the next CK falling, and
the offset bench's transient stops at 1.8 periods. Both benches then read
every sample as decided at ss_cold (offset with two samples, memory
nominal). The decided trim bench reads at 1.45 periods, which is 0.57 ns
after CK falls at the core at ss_cold, and decided every latch there.
