=======================================
Front end: corner figures of the resize
=======================================

1. Circuit
==========

The figures below belong to the front end described in the notes on the
pair-drain short, the bias replica and the offset split: XMDQ gated by EQB,
tails of 96 um by 1 um with a matched bias diode, VBC from a replica gated at
VREFP + 25 mV, binary DAC sinks, cross-coupled pair of 32 um by 0.3 um and
loads of 2 um by 10.36 um. Every figure is from the schematic.

2. Results
==========

The offset bench reads the first decision at 1.75 periods (trip 8, code 8,
30 samples, seeds 1 to 30). The trim and resolve benches are those of
revision 63c2d66, run unchanged on this front end. The table lists each
figure with its run.

===========================================  ==========  ==========  ==========
Figure (run)                                 tt          ss_cold     ff_hot
===========================================  ==========  ==========  ==========
Offset sigma (offset_*_new)                  2.09 mV     1.82 mV     2.40 mV
Offset mean                                  -2.27 mV    -2.15 mV    -2.48 mV
Trim step, trips 1, 8 and 15 (trim_*)        3.75-4.56   3.63-4.25   4.14-4.80
Trim range (trim_*)                          61.8-62.7   56.3-57.2   69.2-69.8
Resolve time (resolve_*)                     1.122 ns    1.209 ns    1.082 ns
Wrong decisions, late steps (resolve_*)      0           0           0
Least margin, all cases (margin2_*)          -66.1 mV    -87.1 mV    -61.9 mV
Worst series reference switch (margin2_*)    262 ohm     507 ohm     180 ohm
Cascode draw in regeneration (margin2_*)     6.0 uA      5.5 uA      7.5 uA
Decision memory, no mismatch                 1.25 mV     3.13 mV     0.94 mV
===========================================  ==========  ==========  ==========

Trim steps and ranges are in mV. The offset bench on revision befc36c with
the same read gave 12.72 mV at ff_hot (run offset_ff). The offset mean comes
from code 8, which steers 24 uA to one side and 21 uA to the other.

3. Run time
===========

CPU times are the sums of ngspice's analysis times (rusage time) in each run
log. The trim and resolve decks print no rusage, so their wall time on a
loaded machine is given instead.

=====================================  ==========  ==========  ==========
Run                                    tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
offset, 30 samples, CPU                1107 s      928 s       1157 s
margin, 27 cases, CPU                  146 s       148 s       158 s
trim, wall                             432 s       345 s       330 s
resolve, wall                          108 s       107 s       103 s
=====================================  ==========  ==========  ==========
