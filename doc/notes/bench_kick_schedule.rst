=======================================================
Benches: kick schedule against the sampling edge
=======================================================

1. Failure
==========

The first kick run (schematic, ``signoff sim`` at tt) stopped in its post
script: the differential input at the third sampling edge read 377 mV where
the schedule held 400 mV. After that was fixed, the worst decision-dependent
shift read 1.65 mV with one settling edge and 1.08 mV with two, and in both
runs the worst pair held the first judged edge. Every later pair stayed at
0.74 mV or less.

2. Cause
========

The input levels changed 0.5 ns after each bench clock edge. Through the
clock root, the spine and the slice buffer, CK rises at the core 0.49 to
0.52 ns after the bench clock at tt, so each new level arrived during the
sampling edge. This is the trap of the note on the late full-scale step,
now with the clock root in the path.

The reference gates move by up to 2.4 mV between the first two sampling
edges at the same input, and the first judged edges still carry part of
that settling after the clock starts.

3. Fix
======

The levels change 0.9 ns after the bench clock edge, about 0.4 ns after the
sampling edge at the core at tt, while the core regenerates with its pairs
off. Four settling edges at -25 mV precede the judged edges. The post script
refuses a run whose pin input at any sampling edge is more than 5 mV off the
scheduled level.

With four settling edges the reference gates of trip 12 moved by 0.46 and
0.09 mV between the last three of them, and the worst pair still read
1.11 mV at tt: -400 mV after -25 mV against -400 mV after +400 mV, which
differ in the previous decisions of trips 8 to 15. That remainder is the
kick itself (waktrim wire model, kick and CAL benches, section 4).
