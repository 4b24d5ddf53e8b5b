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
carries 1 uA or more. The bench also prints, as cascode_draw_ua, what the
cascode on the high output draws beyond its DAC share 20 ps before CK falls,
and the worst series reference switch resistance 200 ps before the sampling
instant.

2. Results
==========

The figures below come from the margin bench on the schematic (runs
margin2_tt, margin2_ss_cold and margin2_ff_hot), with the front end of the
notes on the pair-drain short and on the bias replica. Each line gives the
least margin of a group over every case in which it is judged.

=================================  ========  ========  ========
Figure                             tt        ss_cold   ff_hot
=================================  ========  ========  ========
Least margin, trip-point inputs    3.8 mV    -30.2 mV  13.0 mV
Least margin, all cases            -66.1 mV  -87.1 mV  -61.9 mV
Pairs                              -66.1 mV  -87.1 mV  -59.9 mV
Cascodes                           -65.4 mV  -42.8 mV  -61.9 mV
Tails                              65.7 mV   19.5 mV   109.2 mV
DAC sinks                          104.3 mV  152.8 mV  22.9 mV
DAC cascodes                       182.5 mV  39.1 mV   312.6 mV
Cross-coupled pair                 260.8 mV  334.6 mV  176.3 mV
Cascode draw in regeneration       6.0 uA    5.5 uA    7.5 uA
Series reference switch            262 ohm   507 ohm   180 ohm
=================================  ========  ========  ========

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
for pair A, trip 1 for pair B) keeps -30 mV at ss_cold and 0.725 V. VBC is
held at AVDD - 47 mV by XMP2 there, and about 60 mV more would be needed. The
clocked level shifter of the waktrim architecture, section 4.1, remains the
fallback for that case.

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
