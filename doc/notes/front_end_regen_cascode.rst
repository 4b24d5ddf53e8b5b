=========================================================
Front end: core cascodes leave saturation in regeneration
=========================================================

1. Failure
==========

The margin testbench reads Vds - Vdsat of the core cascode on the low output
side far below zero while the core regenerates. The table lists the least
cascode margin in regeneration over trip points 1, 8 and 15 and input common
modes 0.675 to 0.725 V, code 8.

========  ============
Corner    Margin (mV)
========  ============
tt        -168
ss_cold   -121
ff_hot    -211
========  ============

In the track phase the cascodes keep 16 mV or more at ff_hot, where VBC is
highest against the load drop, and more at the other corners.

2. Cause
========

While CK is high the tail current is steered to the cross-coupled pair and
the input pairs carry no current. Each cascode then carries only its DAC
share (0 to 45 uA), so its source rises to VBC minus a weak-inversion Vgs.
The low output sits 300 uA times the load below AVDD (0.59 V at ss_cold),
which is below that source voltage. The budget in the waktrim architecture,
section 4.1, compares the low output with VBC - Vth, a strong-inversion
saturation test that does not hold for a cascode in weak inversion.

3. Consequence
==============

The decision is not affected, because the pairs are off while it is held. The
low-side pair drain follows the output down, which couples through the pair
drain overlap onto the reference gate. The decision-dependent part of that
kick at the sampling instant is 0.6 mV at tt and 0.85 mV at ss_cold with the
216 fF MIM capacitor on each reference gate.

4. Fix
======

None in this revision. A regenerated swing of about 0.28 V, or a cascode gate
lowered locally while CKD is high, would keep the cascodes saturated. Both
change the plan, so neither is applied yet.

The figures in this note come from schematic simulations of the cell in its
own testbench, with kit models at the named corners, run while the cell was
designed and not part of the sign-off configuration.

The core has since gained a pair drain short for the track-phase memory, and
the margin bench in the sign-off run of revision 27f7b00 reads the cascode margin in
regeneration as -131 mV at tt, -115 mV at ss_cold and -137 mV at ff_hot.
The reference kick was not measured again.
