=================================================
Front end: headroom at the sampling instant
=================================================

1. Criterion
============

Every signal-path device (pairs, cascodes, tails, DAC sinks and DAC cascodes)
must keep Vds - Vdsat of 30 mV or more at the sampling instant, 20 ps before
CK rises at the core. The margin bench judges trips 1, 8 and 15 at common mode
0.675, 0.70 and 0.725 V, each with the input 10 mV above the trip point and
with the trip's references against a full-scale input of +0.4 V and -0.4 V.
The cross-coupled pair is judged after the edge, once it carries half the
tail current, with the input at the trip point. A device counts while it
carries 1 uA or more. The bench prints the least margin of the cases with
the input at the trip point as trip_margin_mv and that of the full-scale
cases as least_margin_mv, each with its trip, common mode, case and device.
A case in which no device carries 1 uA counts as failed. The bench also
prints, as cascode_draw_ua, what the
cascode on the high output draws beyond its DAC share 20 ps before CK falls,
and the worst series reference switch resistance 200 ps before the sampling
instant.

2. Results
==========

The figures below come from the margin bench on the schematic, at the sign-off
corners with the sign-off configuration and at the two low-supply hot
crossings with the crossings configuration (runs m1_tt, m1_ss_cold, m1_ff_hot,
m1_ss_hot and m1_ff_hot_low of revision b3ac013, which split the figure,
with the bias cell before the gm-replica DAC reference). The group
lines give the least margin of a group over every case in which it is judged.
The weakest device of trip_margin_mv is XMAI at trip 15 and 0.725 V at every
corner, and that of least_margin_mv is XMAI at trip 1, 0.725 V and +0.4 V.

=================================  ========  ========  ========  =========  ==========
Figure                             tt        ss_cold   ff_hot    ss_hot     ff_hot_low
=================================  ========  ========  ========  =========  ==========
trip_margin_mv (trip-point cases)  4.7 mV    -29.0 mV  13.6 mV   -86.5 mV   -98.7 mV
least_margin_mv (full scale)       -64.9 mV  -86.0 mV  -59.5 mV  -162.1 mV  -180.2 mV
Pairs                              -64.9 mV  -86.0 mV  -59.5 mV  -162.1 mV  -180.2 mV
Cascodes                           -60.5 mV  -37.7 mV  -56.6 mV  -121.6 mV  -144.9 mV
Tails                              67.4 mV   21.2 mV   111.8 mV  27.1 mV    104.3 mV
DAC sinks                          110.1 mV  175.5 mV  25.7 mV   79.9 mV    16.9 mV
DAC cascodes                       196.3 mV  51.6 mV   327.8 mV  52.4 mV    180.3 mV
Cross-coupled pair                 259.7 mV  335.0 mV  177.5 mV  248.4 mV   159.2 mV
Cascode draw in regeneration       6.2 uA    5.6 uA    7.7 uA    11.5 uA    14.7 uA
Series reference switch            262 ohm   507 ohm   181 ohm   463 ohm    259 ohm
=================================  ========  ========  ========  =========  ==========

Before the change of the pair-drain short, the cascode on the high output drew
40 to 69 uA in regeneration.

3. Analysis
===========

At full scale one output carries up to the whole 300 uA of both tails plus
the DAC current, so it falls to about 0.75 V at tt and 0.59 V at ss_cold. The
pair with the highest gate (up to 0.925 V) drains into that output through
its cascode. With 0.36 V of pair Vgs its source sits near 0.565 V, and 30 mV
of margin on the pair and on the cascode would need the output at about
0.84 V. The full-scale cases therefore cannot meet the criterion in this
stack at any corner without lowering the load drop, which costs preamp gain
and offset. At full scale the decision is not in doubt, and the recovery
from it is judged by the resolve bench and by the memory check of the note on
the pair-drain short.

With the input at the trip point, the pair with its gates at 0.90 V (trip 15
for pair A, trip 1 for pair B) keeps -29 mV at ss_cold and 0.725 V. VBC is
held at AVDD - 47 mV by XMP2 there, and about 60 mV more would be needed. The
stack budget at the trip point, and a clocked level shifter tried for it,
are in the design note on the stack budget at the trip point. It shows that
no cascode gate closes the stack at 1.08 V and 85 C with the present front
end.

At ff_hot the sink of bit 3 keeps 26 mV with the input at the trip point,
against 38 mV for bit 0, because the steering switches are 0.5, 0.5, 1 and
2 um for currents of 3, 6, 12 and 24 uA. The switches are now 0.5, 1, 2 and
4 um, so every bit sees the same drop. The least sink margin then rose to
111.5 mV at tt, 173.3 mV at ss_cold and 28.0 mV at ff_hot (runs marginF_tt,
marginF_ss_cold and marginF_ff_hot, schematic), so the sinks still miss
30 mV at ff_hot by 2 mV. The least margin over all cases was -66.1, -87.2
and -62.2 mV in the same runs.

4. Attempts
===========

This is the first recorded attempt on the criterion at the sampling instant.
It moved the replica gate from 3/4 of AVDD to VREFP + 25 mV, set the replica
current densities to those of the core, lengthened the tails to 1 um and
took the pair-drain short out of regeneration. The headroom row stays missed.
The split of the figure into trip-point and full-scale cases changed no
circuit and is not an attempt. The clocked level shifter and a higher
replica target, in the design note on the stack budget at the trip point,
are the second and third recorded attempts on the trip-point cases. The
level shifter was also judged on the full-scale cases at the level it was
meant to give, where it made them worse, and counts as their third
attempt.
