===================================================
Benches: CAL search woken too late and judged early
===================================================

1. Failure
==========

Two faults of the CAL bench showed at tt (schematic, ``signoff sim``).

* In the first version SEL moved to twin B in the middle of the search
  transient, two edges before B's code 0 was judged. Twin B of trip 15,
  seeded -45 mV, read low at codes 0 and 1 and high from code 2, although a
  twin with the same seed searched from the operating point reads high at
  code 0.
* The code changed 0.9 ns after the bench clock fell and was judged on the
  next sampling edge, 0.5 ns after the change. Twin B of trip 1, seeded
  +15 mV, flipped at code 12 and was left 7.4 mV low with CAL low. Twin A
  with the same seed also flipped at code 12 with this timing, but at code
  11 with the change 0.3 ns earlier, and was then left 3.5 mV low.

2. Cause
========

A woken twin's tail gates take their charge from VBN, which recovers through
the bias cell's filter resistor over several cycles (hand estimate, about
5 kohm against about 1 pF of gate and wire load). The calibration logic
waits 64 cycles for this, and the bench waited two.

A code step reaches the decision through the DAC steering and the core's
tracking output. Half a nanosecond after the step was not enough for the
decision at the flip code, so the search ran one code too far. The search
of the calibration logic waits 16 cycles after each step.

3. Fix
======

Each twin is searched in its own transient, with SEL held from the
operating point. Each code is held for two sampling edges and the second is
judged, 2.5 ns after the step.
