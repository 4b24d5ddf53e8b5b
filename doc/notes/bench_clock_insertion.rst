========================================================
Benches: late full-scale step timed from the bench clock
========================================================

1. Failure
==========

The first resolve run (schematic, ``signoff sim`` at tt while designing)
decided six of its late-step samples wrongly at tt:
every step placed 0.1 ns after the sampling edge overturned the decision.

2. Cause
========

The steps were timed from the bench clock edge. The slice samples on CK at
the core, which arrives 0.27 ns later at tt through the clock buffer, so a
step meant to follow the sampling edge by 0.1 ns arrived 0.17 ns before it.
The decision correctly followed the stepped input.

3. Fix
======

The resolve bench measures the insertion delay in a short first run and
shifts its whole input schedule by it. The trim bench reads the core output
20 ps before the sampling edge at the core for the same reason. After the
fix every late step keeps its decision at tt.
