=================================================
Front end: pair-drain short during regeneration
=================================================

1. Failure
==========

The PMOS XMDQ across the pair drains DACP and DACM was gated by TRACK, so it
conducted through the whole regeneration phase. With the sources of both
cascodes tied through it, the cascode on the low output went into triode and
the one on the high output drew 40 to 69 uA from that output beyond its DAC
share. Regeneration slowed, and the previous decision moved the next
threshold by up to 4 mV at ff_hot (the waktrim design review, second round).

2. Fix
======

XMDQ is now gated by EQB, the output equaliser pulse at the start of
tracking, so the pair drains are shorted for about 240 to 320 ps after CKD
falls and never while the core regenerates. EQB now drives 28 um of PMOS gate
instead of 8 um, so the NAND that forms it was widened (PMOS 1.5 um, NMOS
3 um) and the long NMOS of the delay inverter was widened from 0.15 to
0.45 um to keep the pulse width. The pulse measured 271 ps at tt, 322 ps at
ss_cold and 239 ps at ff_hot (schematic, one-slice testbench at trip 8).

The margin bench prints, as cascode_draw_ua, the worst current that the
cascode on the high output draws beyond its DAC share 20 ps before CK falls
at the core. Its values are listed in the note on headroom at the sampling
instant.

3. Decision memory
==================

The memory was checked in a one-slice testbench of its own at trip 8 and code
8 without mismatch: the first sample is a full-scale input of either sign,
the input then steps to the value under test at CK falling, and the second
decision is read from the first latch. The threshold after a positive and
after a negative full-scale decision was found by eight bisection steps
(0.16 mV resolution). The table lists the results.

=================================================  ========  ========  ========
Circuit and corner (schematic)                     after +   after -   memory
=================================================  ========  ========  ========
Revision befc36c (XMDQ on TRACK), ss_cold          -3.05 mV  -0.86 mV  2.19 mV
XMDQ on EQB, cross pair and loads not resized, tt  -2.58 mV  -1.17 mV  1.41 mV
XMDQ on EQB, cross pair and loads not resized, ff  -2.58 mV  -1.48 mV  1.09 mV
Final cell, tt                                     -2.58 mV  -1.33 mV  1.25 mV
Final cell, ss_cold                                -3.52 mV  -0.39 mV  3.13 mV
Final cell, ff_hot                                 -2.58 mV  -1.64 mV  0.94 mV
=================================================  ========  ========  ========

The 1 mV target is met at ff_hot only. Two causes were found.

At tt the remainder does not come from the core. At the sampling edge the first
latch (regen_latch) leaves its hold phase, and the drains of its input pair
(foot_set and foot_reset), which have no reset switch, recharge from the
levels of the previous decision to about DVDD - Vth. The node that was low
rises faster, and its Cgd steps the core output it is connected to. At tt,
with the input at the trip point, the core output difference moved from
4.5 to 12.1 mV within 150 ps after a positive decision and from 3.3 to
1.6 mV after a negative one, while the two foot nodes crossed 0.35 V with
their roles exchanged. An equaliser across foot_set and foot_reset during
the latch's reset phase would turn this into a common-mode step. The first
latch is not part of this cell, so the change is left to that cell.

At ss_cold the memory is already in the core output before the sampling edge.
With the input at 0 mV, the output difference 20 ps before the edge was 7.8 mV
after a positive and -0.4 mV after a negative decision. The regenerated swing
is still 0.48 V 170 ps after CK falls, the equaliser pulse (322 ps) ends about
0.5 ns before the next edge, and the remaining difference then decays with
about 400 ps, much slower than the 135 ps tracking time constant measured on
the earlier cell. The pair drains, which now start tracking about 0.12 V apart
and are shorted only during the pulse, differ by 1.2 mV at the edge, and the
reference gates by 0.9 mV. Going back to the tails of 48 um by 0.5 um left the
memory at ss_cold unchanged (3.13 mV). An earlier and stronger pair-drain
short at the start of tracking, and a TRACK driver that keeps its rise time,
are the next steps. The threshold after opposite full-scale decisions with
mismatch is left to the memory bench.

With the testbench of the note on decision memory at the trip point (six
slices, trips 1, 8 and 15, two full-scale samples, 0.14 mV bracket), the
memory of this cell at ss_cold was 2.81, 3.80 and 2.53 mV at trips 1, 8 and
15 (run mem_before_ss, schematic). A reset of the first latch's pair drains,
shorter series reference switches and a wider output equaliser were tried
there. None brought the memory near 1 mV, and together they overturned a late
full-scale step at ss_cold, so all were backed out. That note gives the
figures.
