=============================================
Front end: decision memory trials
=============================================

1. Measurement
==============

The decision memory is the threshold of a slice after a positive full-scale
decision minus its threshold after a negative one, both judged by the first
decision after full scale. A diagnostic memory check testbench, not kept in the project,
runs six slices without mismatch at code 8, one for each of trips 1, 8 and 15
after each sign. The slices after +FS and after -FS have their own ladder and
bias cell, because their decisions kick the references in opposite
directions. Samples 0 and 1 are full scale, the input steps to the trip plus
an offset at the start of the next track phase, and sample 2 is read from the
first latch 0.9 periods after its sampling edge. Six bisection steps over
-6 to +3 mV give a 0.14 mV bracket for each threshold. A result at either end
of the window, or a latch that has not decided, is reported.

The memory before any change of this note, on the front end of the note on
corner figures of the resize, was measured with this testbench at ss_cold
only (run mem_before_ss, schematic). The table lists it with the figures of
the note on the pair-drain short, which used a one-slice testbench at trip 8
with a single full-scale sample.

===========================  ========  ========  ========  ================
Run (schematic, ss_cold)     trip 1    trip 8    trip 15   note, trip 8
===========================  ========  ========  ========  ================
mem_before_ss, after +FS     -3.68 mV  -3.82 mV  -2.84 mV  -3.52 mV
mem_before_ss, after -FS     -0.87 mV  -0.02 mV  -0.30 mV  -0.39 mV
mem_before_ss, memory        2.81 mV   3.80 mV   2.53 mV   3.13 mV
===========================  ========  ========  ========  ================

2. Causes
=========

A two-slice diagnostic testbench (trip 8, code 8, one slice after each sign,
input 2 mV below the trip) recorded the core, first latch and reference nodes.
Every figure of this section is from the schematic.

2.1 First latch pair drains
---------------------------

The drains of the input pair of regen_latch (foot_set and foot_reset) have no
reset of their own and recharge through the cross-coupled NMOS when the latch
enters reset at the core's sampling edge. A PMOS of 1 um gated by the latch
clock was tried across the two nodes. With it the foot nodes differed by less
than 0.2 mV up to the sampling edge, and the core output difference grew from
the edge in the direction of the decision in both cases (run diag_tt). The
memory at tt was then 1.13, 1.41 and 1.13 mV at trips 1, 8 and 15 (run
mem1_tt, with the trim switches of section 3), so the remainder at tt is
already at the core output before the edge. At tt the output difference
20 ps before the edge was 1.1 mV after +FS and -0.8 mV after -FS.

2.2 Reference gates
-------------------

While the core regenerates, the pair drains swing 0.13 to 0.18 V apart, and
the gate-drain capacitance of the reference devices moves VRP and VRM 3 to
4.5 mV apart. The difference settles through the series reference switch. At
ss_cold it was still 0.64 mV at the sampling edge, which acts directly as an
input offset (run diag_ss). Series switches of L 0.25 um instead of 0.5 um
brought it to 0.15 mV (run diag2_ss).

2.3 Output equaliser at ss_cold
-------------------------------

At ss_cold TRACK rises 247 ps after CK falls, the equaliser pulse runs from
347 to 627 ps after CK falls, and the core output difference is still 24 to
44 mV when it ends. The pair drains, whose low-side cascode is in triode in
regeneration, follow the output, and the output difference then decays with
about 270 ps instead of the 135 ps tracking time constant. The output
difference 20 ps before the edge was 5.4 mV after +FS and -5.6 mV after -FS
(run diag_ss).

An NMOS across the pair drains on the inverted pulse (10 um, and 30 um in a
second trial) did not help, because the drains follow the output and the
added load shortened the pulse. The output difference at the edge became
5.6 and 8.3 mV (runs diag2_ss and diag3_ss). Widening the output equaliser
XMEQ from 8 to 16 um brought it to 4.5 and -4.7 mV (run diag4_ss).

With the latch equaliser of section 2.1, the shorter series switches and the
10 um NMOS, the memory at ss_cold was 3.66, 3.23 and 3.23 mV at trips 1, 8
and 15 (run mem2_ss), no better than before.

2.4 Late full-scale step
------------------------

With the latch equaliser, the shorter series switches, the 16 um XMEQ and the
trim switches of section 3 together, the resolve testbench at ss_cold
decided one late-step sample wrongly: at trip 1, the -5 mV sample followed by
a +FS step 0.1 ns after the sampling edge was read as 1. The table lists the
resolve runs at ss_cold made to find the change behind it.

============================================  ===============  ==========
Circuit (schematic, resolve, ss_cold)         Wrong decisions  Resolve
============================================  ===============  ==========
Front end before this note                    0                1.209 ns
All four changes                              1                1.215 ns
All but the 16 um XMEQ                        1                1.215 ns
All but the latch equaliser                   1                1.209 ns
All but the trim switches                     1                1.215 ns
All but the shorter series switches           1                1.215 ns
Trim switches and shorter series switches     1                1.209 ns
Trim switches only                            0                1.209 ns
============================================  ===============  ==========

The shorter series switches alone turn the sample over, and at least one of
the other two memory changes does as well. Because none of them brought the
memory near 1 mV, all three were backed out, and only the trim switches of
section 3 remain. Which of the latch equaliser and the 16 um XMEQ breaks the
late step was not run.

3. Trim DAC steering switches
=============================

The steering switches are now 0.5, 1, 2 and 4 um for bits 0 to 3, in
proportion to the bit currents of 3, 6, 12 and 24 uA, so every sink sees the
same switch drop.

4. Results
==========

The figures below belong to the front end of the note on corner figures of
the resize with the trim switches of section 3, the only change kept. Every
figure is from the schematic, and the runs are named in the first column.

===========================================  ==========  ==========  ==========
Figure (run)                                 tt          ss_cold     ff_hot
===========================================  ==========  ==========  ==========
Memory, trip 1 (memF_tt)                     1.41        not run     not run
Memory, trip 8 (memF_tt)                     1.41        not run     not run
Memory, trip 15 (memF_tt)                    1.13        not run     not run
Resolve time (resolveF_*)                    1.122 ns    1.209 ns    1.082 ns
Wrong decisions, late steps (resolveF_*)     0           0           0
Trim step, trips 1, 8 and 15 (trimF_*)       3.77-4.53   3.68-4.23   4.18-4.75
Trim range (trimF_*)                         61.8-62.7   56.5-57.4   69.2-69.9
Least margin, trip-point inputs (marginF_*)  3.8 mV      -30.2 mV    13.0 mV
Least margin, all cases (marginF_*)          -66.1 mV    -87.2 mV    -62.2 mV
DAC sinks (marginF_*)                        111.5 mV    173.3 mV    28.0 mV
Worst series reference switch (marginF_*)    262 ohm     507 ohm     180 ohm
Cascode draw in regeneration (marginF_*)     6.0 uA      5.5 uA      7.5 uA
Offset sigma, 10 samples (offsetF_ff_hot)    not run     not run     1.76 mV
Offset mean, 10 samples (offsetF_ff_hot)     not run     not run     -3.94 mV
===========================================  ==========  ==========  ==========

Memories, trim steps and ranges are in mV. The memory at ss_cold of the
cell before this note is in section 1, and the trim switches do not bear on
it. The memory at tt is within one 0.14 mV bracket of the run with the
latch equaliser of section 2.1. The offset run uses seeds 1 to 10, against 30
samples in the note on corner figures of the resize (2.40 mV sigma, -2.48 mV
mean at ff_hot).

5. Open points
==============

The 1 mV target is not met at tt or ss_cold. At both corners the memory is
already at the core output 20 ps before the sampling edge, and at ss_cold
most of it is left by the output equaliser, which starts late and is too weak
to clear the regenerated swing before it ends. An equaliser pulse that starts
from CK rather than from TRACK, once the first latch has decided, is the next
step, together with a reference kick that is cancelled at its source (a
capacitor from each pair drain to the opposite reference gate, of the size of
the reference devices' gate-drain capacitance) rather than settled faster.
The shorter series switch may have turned the late step over through the
ladder taps, which slices 1 and 15 share with their references swapped, but
that was not run.

6. Run time
===========

The memory check prints ngspice's analysis time of its last run only, and
the resolve and trim decks print no rusage, so wall times on a machine
shared with other runs are given for those. The margin and offset times are
the sums of the analysis times in their run logs.

================================  ==========  ==========  ==========
Run                               tt          ss_cold     ff_hot
================================  ==========  ==========  ==========
memory check, wall                342 s       not run     not run
resolve, wall                     98 s        88 s        103 s
trim, wall                        384 s       382 s       385 s
margin, 27 cases, CPU             125 s       131 s       128 s
offset, 10 samples, CPU           not run     not run     415 s
================================  ==========  ==========  ==========
